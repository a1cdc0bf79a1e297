* modulator with its bench sources: supply, reference, clock, range and reset
* klu: 17% faster than sparse with the same result; it breaks .noise
.option klu

* largest time step of every loop deck's tran line
.csparam loop_step=2n
* trtol 1, not 7: at 7 the step control lets the latch resolve against its input (design notes, latch decisions)
.option trtol=1
.include circuit/pwsdm.spice
xdut vdd 0 vrefp vrefn vcm inp inn clk range rstn bs stb pwsdm

vdd vdd 0 {vdd}
vrp vrp_s 0 {vrefp}
rrp vrp_s vrefp 10
vrn vrn_s 0 {vrefn}
rrn vrn_s vrefn 10
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 10

rip inp_s inp 100
rin inn_s inn 100

* 32 MHz clock, first rising edge at 5 ns
vclk clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 15.125n 31.25n)
rclk clk_s clk 50
vrange range_s 0 {range * vdd}
rrange range_s range 50

* reset released on the falling clk edge at trel
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 0.5n} {vdd})
rrst rst_s rstn 50

* output pins
cbs bs 0 20f
cstb stb 0 20f
