`timescale 1ns / 1ps
// real-number model of the modulator, at the pins of the transistor top level
// state s = [u1 v1 u2 v2 q c1 c2 c3], c1 to c3 the inputs held over an interval:
//   du1/dt = c1 - l1 u1            c1 = w1x (x - 2 vos1 + noise) - w1y y1
//   dv1/dt = (u1 - v1) / lag1      integrator 1 excess lag
//   du2/dt = w2x v1 + c2 - l2 u2   c2 = -w2y y2
//   dv2/dt = (u2 - v2) / lag2      integrator 2 excess lag
//   dq/dt = (v2 + c3 - q) / lag_comp   comparator preamp, c3 = -th(range, y)
// l = (wx + wy) / a is the leak of finite gain; a or a lag of 0 is ideal.
// decision at a sampling edge, ck_delay after clk: d = q > 0, th(range, y) the threshold at the dac level y;
// the dac takes d delay_rise or delay_fall after the sampling edge.
// reset holds u1 = v1 = v1_reset, u2 = v2 = v2_reset (the capacitor voltages) and y = dac_lo; the integrators
// start rst_delay after the clk edge that releases the synchroniser.
module pwsdm_model (
    input  logic clk,
    input  logic reset_n,
    input  logic range_in,
    output logic bs,
    output logic stb
);
    localparam int N = 8;
    localparam int CACHE = 16;

    // parameters, ideal unless +params=FILE names them
    real w1x = 2e6, w1y = 2e6, w2x = 4e6, w2y = 4e6;
    real a1 = 0, a2 = 0, lag1 = 0, lag2 = 0, lag_comp = 0;
    real vos1 = 0, en1 = 0, jitter = 0;
    real th_r1_yp = -0.32, th_r1_ym = 0.32, th_r0_yp = -0.25, th_r0_ym = 0.25;
    real dac_hi = 1, dac_lo = -1, dac2_hi = 1, dac2_lo = -1;
    real delay_rise = 15.625e-9, delay_fall = 15.625e-9, ck_delay = 0, rst_delay = 0;
    real v1_reset = 0, v2_reset = 0;
    // input
    real amp = 0, ftone = 0, vin = 0;
    longint unsigned rng = 64'h9e3779b97f4a7c15;
    // debug: +trace=FILE writes "time_ns event u1 v1 u2 v2 q y1 y2" at every event up to +trace_stop (ns)
    int trace_fd = 0;
    real trace_stop = 3000;

    real s [0:N-1];
    real m [0:N*N-1];
    real e [0:N*N-1];
    real t [0:N*N-1];
    real ecache [0:CACHE*N*N-1];
    longint keys [0:CACHE-1];
    int used = 0;

    real t_last, t_edge, t_start;
    real y1, y2, y1_next, y2_next;
    logic edge_due, started;
    logic rs1, rstn_s, rg1, rsel;

    function automatic real uniform();
        rng ^= rng << 13;
        rng ^= rng >> 7;
        rng ^= rng << 17;
        return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    function automatic real input_at(real time_s);
        if (!started) return vin;
        return vin + amp * $sin(6.283185307179586 * ftone * (time_s - t_start));
    endfunction

    task automatic read_params();
        string path;
        logic [8*16-1:0] name;
        int fd, code, given;
        real value;
        given = $value$plusargs("params=%s", path);
        if (given) fd = $fopen(path, "r");
        if (given && fd == 0) $fatal(1, "model: cannot open %s", path);
        while (given && !$feof(fd)) begin
            code = $fscanf(fd, "%s %f\n", name, value);
            if (code != 2 && !$feof(fd)) $fatal(1, "model: unreadable line in %s", path);
            if (code == 2) case (name)
                "w1x": w1x = value;          "w1y": w1y = value;
                "w2x": w2x = value;          "w2y": w2y = value;
                "a1": a1 = value;            "a2": a2 = value;
                "lag1": lag1 = value;        "lag2": lag2 = value;
                "lag_comp": lag_comp = value;
                "vos1": vos1 = value;        "en1": en1 = value;
                "jitter": jitter = value;
                "th_r1_yp": th_r1_yp = value; "th_r1_ym": th_r1_ym = value;
                "th_r0_yp": th_r0_yp = value; "th_r0_ym": th_r0_ym = value;
                "dac_hi": dac_hi = value;    "dac_lo": dac_lo = value;
                "dac2_hi": dac2_hi = value;  "dac2_lo": dac2_lo = value;
                "delay_rise": delay_rise = value; "delay_fall": delay_fall = value;
                "ck_delay": ck_delay = value; "rst_delay": rst_delay = value;
                "v1_reset": v1_reset = value; "v2_reset": v2_reset = value;
                default: $fatal(1, "model: unknown parameter %s", name);
            endcase
        end
        if (given) $fclose(fd);
    endtask

    // system matrix of the state equations above
    task automatic build_m();
        real l1, l2;
        l1 = a1 > 0 ? (w1x + w1y) / a1 : 0;
        l2 = a2 > 0 ? (w2x + w2y) / a2 : 0;
        for (int i = 0; i < N * N; i++) m[i] = 0;
        m[0*N+0] = -l1; m[0*N+5] = 1;
        if (lag1 > 0) begin
            m[1*N+0] = 1 / lag1; m[1*N+1] = -1 / lag1;
        end else begin
            for (int k = 0; k < N; k++) m[1*N+k] = m[0*N+k];
        end
        m[2*N+1] = w2x; m[2*N+2] = -l2; m[2*N+6] = 1;
        if (lag2 > 0) begin
            m[3*N+2] = 1 / lag2; m[3*N+3] = -1 / lag2;
        end else begin
            for (int k = 0; k < N; k++) m[3*N+k] = m[2*N+k];
        end
        if (lag_comp > 0) begin
            m[4*N+3] = 1 / lag_comp; m[4*N+4] = -1 / lag_comp; m[4*N+7] = 1 / lag_comp;
        end
    endtask

    // e = t * e
    task automatic mul_left();
        real r [0:N*N-1];
        for (int i = 0; i < N; i++)
            for (int j = 0; j < N; j++) begin
                r[i*N+j] = 0;
                for (int k = 0; k < N; k++) r[i*N+j] += t[i*N+k] * e[k*N+j];
            end
        for (int i = 0; i < N * N; i++) e[i] = r[i];
    endtask

    // e = expm(m dt), scaling and squaring of a Taylor series
    task automatic expm(real dt);
        real norm, scale, term [0:N*N-1], next [0:N*N-1];
        int squarings;
        norm = 0;
        for (int i = 0; i < N * N; i++) norm = norm > (m[i] * dt) ** 2 ? norm : (m[i] * dt) ** 2;
        squarings = 0;
        scale = dt;
        norm = $sqrt(norm);
        while (norm * N > 0.5) begin
            norm /= 2;
            scale /= 2;
            squarings++;
        end
        for (int i = 0; i < N * N; i++) begin
            e[i] = (i % (N + 1) == 0) ? 1 : 0;
            term[i] = e[i];
        end
        for (int k = 1; k <= 14; k++) begin
            for (int i = 0; i < N; i++)
                for (int j = 0; j < N; j++) begin
                    next[i*N+j] = 0;
                    for (int q = 0; q < N; q++) next[i*N+j] += m[i*N+q] * scale * term[q*N+j];
                    next[i*N+j] /= k;
                end
            for (int i = 0; i < N * N; i++) begin
                term[i] = next[i];
                e[i] += term[i];
            end
        end
        for (int q = 0; q < squarings; q++) begin
            for (int i = 0; i < N * N; i++) t[i] = e[i];
            mul_left();
        end
    endtask

    // transition over dt from a cache keyed on dt in fs; returns its offset in ecache
    task automatic transition(real dt, output int base);
        longint key;
        key = longint'(dt * 1e15);
        base = -1;
        for (int c = 0; c < used; c++) if (keys[c] == key) base = c * N * N;
        if (base < 0) begin
            if (used == CACHE) $fatal(1, "model: more than %0d distinct intervals", CACHE);
            expm(real'(key) * 1e-15);
            keys[used] = key;
            for (int i = 0; i < N * N; i++) ecache[used*N*N+i] = e[i];
            base = used * N * N;
            used++;
        end
    endtask

    task automatic trace(string kind);
        if (trace_fd != 0 && $realtime <= trace_stop)
            $fdisplay(trace_fd, "%.4f %s %.6g %.6g %.6g %.6g %.6g %.6g %.6g", t_last * 1e9, kind,
                      s[0], s[1], s[2], s[3], s[4], y1, y2);
    endtask

    function automatic real threshold();
        if (rsel) return y1 > 0 ? th_r1_yp : th_r1_ym;
        return y1 > 0 ? th_r0_yp : th_r0_ym;
    endfunction

    // advance the integrators from t_last to t_to with the dac held
    task automatic advance(real t_to);
        real dt, x, r [0:4];
        int base;
        dt = t_to - t_last;
        if (dt > 0) begin
            // vos1 is the deck's vsd - vod/a1, and the bitstream mean moves by -2 vos1
            x = input_at(t_last + dt / 2) - 2 * vos1;
            if (en1 > 0) x += en1 / $sqrt(2 * dt) * gauss();
            s[5] = w1x * x - w1y * y1;
            s[6] = -w2y * y2;
            s[7] = -threshold();
            transition(dt, base);
            for (int i = 0; i < 5; i++) begin
                r[i] = 0;
                for (int k = 0; k < N; k++) r[i] += ecache[base+i*N+k] * s[k];
            end
            for (int i = 0; i < 5; i++) s[i] = r[i];
            t_last = t_to;
        end
    endtask

    // a dac edge late by dj holds the old inputs for dj longer: every state moves by m (c_old - c_new) dj.
    // the threshold switches with the dac, and a state with a lag of 0 copies its row of m, so it moves too.
    task automatic dac_edge();
        real dj, kick [0:N-1];
        advance(t_edge);
        dj = jitter * gauss();
        kick[5] = -w1y * (y1 - y1_next);
        kick[6] = -w2y * (y2 - y2_next);
        kick[7] = -threshold();
        y1 = y1_next;
        y2 = y2_next;
        kick[7] += threshold();
        for (int i = 0; i < 5; i++)
            for (int k = 5; k < N; k++) s[i] += m[i*N+k] * kick[k] * dj;
        edge_due = 0;
        trace("dac");
    endtask

    task automatic hold_reset();
        s[0] = v1_reset; s[1] = v1_reset;
        s[2] = v2_reset; s[3] = v2_reset;
        y1 = dac_lo;
        y2 = dac2_lo;
        s[4] = v2_reset - threshold();
        edge_due = 0;
        t_last = $realtime * 1e-9 + rst_delay;
    endtask

    initial begin
        string path;
        read_params();
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("ftone=%f", ftone));
        void'($value$plusargs("vin=%f", vin));
        if ($value$plusargs("seed=%d", rng)) rng = rng * 64'h2545f4914f6cdd1d + 1;
        if ($value$plusargs("trace=%s", path)) trace_fd = $fopen(path, "w");
        void'($value$plusargs("trace_stop=%f", trace_stop));
        build_m();
        started = 0;
        hold_reset();
    end

    always @(posedge reset_n) begin
        t_start = $realtime * 1e-9;
        started = 1;
    end

    // reset and range synchronisers, strobe: the sampler's flip-flops
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {rs1, rstn_s, rg1, rsel} <= '0;
        else {rs1, rstn_s, rg1, rsel} <= {1'b1, rs1, range_in, rg1};

    always_ff @(posedge clk or negedge rstn_s)
        if (!rstn_s) stb <= 1'b0;
        else stb <= rsel | ~stb;

    // sampling edge: clk rises with stb high
    logic d;
    always @(posedge clk) begin : sampling
        real now, slope, vc;
        now = $realtime * 1e-9 + ck_delay;
        if (!rstn_s) begin
            hold_reset();
            d = 1'b0;
            trace("rst");
        end else if (stb) begin
            if (edge_due) dac_edge();
            advance(now);
            if (lag_comp > 0) begin
                slope = (s[3] - threshold() - s[4]) / lag_comp;
                vc = s[4] + slope * jitter * gauss();
            end else
                vc = s[3] - threshold();
            d = vc > 0;
            trace(d ? "s1" : "s0");
            y1_next = d ? dac_hi : dac_lo;
            y2_next = d ? dac2_hi : dac2_lo;
            if (y1_next != y1) begin
                edge_due = 1;
                t_edge = now + (d ? delay_rise : delay_fall);
            end
        end
    end

    // dac flip-flop on the falling edge
    always_ff @(negedge clk or negedge rstn_s)
        if (!rstn_s) bs <= 1'b0;
        else bs <= d;
endmodule
