* saturation currents of a 1.0/0.15 um nfet_01v8 and pfet_01v8, for the divider rules of the sizing search
.param vdd=1.8

vdd vdd 0 {vdd}
vdn drain_n 0 {vdd}
xn drain_n vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vdp drain_p 0 0
xp drain_p 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
op
let nmos_current = -i(vdn) * 1e6
let pmos_current = i(vdp) * 1e6
print nmos_current pmos_current
.endc
.end
