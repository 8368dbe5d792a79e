* sense amplifier offset: stepped bit-line split, one decision a step
.include ../build/cells/sense_amp.spice
.include ../build/cells/out_latch.spice
.param vdd=1.8
.csparam supply={vdd}

vdd vdd 0 {vdd}
vbl sourcebl 0 pwl(0 {vdd} 1n {vdd})
vblb sourceblb 0 pwl(0 {vdd} 1n {vdd})
rbl sourcebl bl 200
rblb sourceblb blb 200

* SENSE ENABLE
* sae stays high for 2 ns because a split within a millivolt of the offset regenerates slowly
* when the cold slow corners leave the latch's balance point in weak inversion.
vsae sourcesae 0 pulse(0 {vdd} 1.5n 150p 150p 2n 4n)
rsae sourcesae sae 200

* ISOLATION
* In the macro iso's 50% point follows sae's by about 40 ps (front end of the model at tt).
viso sourceiso 0 pulse(0 {vdd} 1.54n 150p 150p 2n 4n)
riso sourceiso iso 200

xsa bl blb sae iso s sb vdd 0 sense_amp
xol s sb dout vdd 0 out_latch
cdout dout 0 10f

* Trap at a 20 ps print step agrees with the tightest setting at ss, fs and sf, where gear at
* 20 ps moved one sample's offset by 8 mV at fs. Trap at 50 ps failed at sf, -40 C, where the
* latch then decided wrong splits of about 20 mV.
.options method=trap reltol=1e-3

.control
* STEPPED SPLIT
* Step k holds v(bl) - v(blb) at an odd number of millivolts, from 65 mV inward with the sign
* alternating, so dout toggles on every step away from the offset. Zero is never applied,
* because a balanced latch would resolve on numerical noise.
let steps = 66
let period = 4n
let edge = 150p
let blpoints = vector(4*steps)
let blbpoints = vector(4*steps)
let k = 0
let lastbl = supply
let lastblb = supply
while k < steps
  let magnitude = 1m*(steps - 1 - 2*floor(k/2))
  let nextbl = supply
  let nextblb = supply
  if k - 2*floor(k/2) = 0
    let nextblb = supply - magnitude
  else
    let nextbl = supply - magnitude
  end
  if k = 0
    let lastbl = nextbl
    let lastblb = nextblb
  end
  let blpoints[4*k] = k*period
  let blpoints[4*k+1] = lastbl
  let blpoints[4*k+2] = k*period + edge
  let blpoints[4*k+3] = nextbl
  let blbpoints[4*k] = k*period
  let blbpoints[4*k+1] = lastblb
  let blbpoints[4*k+2] = k*period + edge
  let blbpoints[4*k+3] = nextblb
  let lastbl = nextbl
  let lastblb = nextblb
  let k = k + 1
end
alter @vbl[pwl] = blpoints
alter @vblb[pwl] = blbpoints
let stop = steps*period

* RUN
* No maximum step is given, so it is the print step. With a 20 ps maximum step under a 10 ps print
* step, an earlier staircase stopped past 130 ns on a timestep of one rounding unit at a source
* breakpoint (timestep too small); the edges still get breakpoints.
save v(bl) v(blb) v(sae) v(s) v(sb) v(dout)
tran 20p $&stop
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(bl) v(blb) v(sae) v(s) v(sb) v(dout)
.endc
.end
