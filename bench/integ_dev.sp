device check
vdd vdd 0 {vdd}
vg g 0 0.5
vd d 0 0.9
xn1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vgp gp 0 1.3
vdp dp 0 0.9
vs s 0 1.8
xp1 dp gp s s sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 dp gp s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
set num_threads=1
foreach vv 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alter vg dc = $vv
  alter vgp dc = 1.8-$vv
  op
  let a = @m.xn1.msky130_fd_pr__nfet_01v8[id]
  let b = @m.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
  let c = @m.xp1.msky130_fd_pr__pfet_01v8[id]
  let e = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "vgs $vv n $&a nlvt $&b p $&c plvt $&e"
end
.endc
.end
