CT integrator output range: y1 ramped by a constant input current, with the SC stage as load

* The run starts from zero without an operating point, because the SC stage's floating CMFB node leaves the DC
* solution ill-posed. S_pre holds y1 at its negative limit (VTP 50 mV above ground, VTN 50 mV below the supply)
* until 1.2 us, then opens while the legs return to VCM. An input of +0.2 V differential then ramps y1 up into its
* positive limit, and -0.2 V from 5.6 us ramps it down into its negative limit, so each edge is reached far from
* the start of its ramp.

* supply, bias and references, with their source impedance
vdd vdd 0 pwl(0 0 200n {vdd})
ibias vdd ibias 10u
rbias vdd ibias 10meg
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 100p
vtp vtp_source 0 pwl(0 0.9 100n 0.9 300n 0.05 1.2u 0.05 1.201u 0.9)
rtp vtp_source vtp 10
ctp vtp 0 100p
vtn vtn_source 0 pwl(0 0.9 100n 0.9 300n {vdd - 0.05} 1.2u {vdd - 0.05} 1.201u 0.9)
rtn vtn_source vtn 10
ctn vtn 0 100p
vrefp vrefp_source 0 1.4
rrefp vrefp_source vrefp 10
crefp vrefp 0 100p
vrefn vrefn_source 0 0.4
rrefn vrefn_source vrefn 10
crefn vrefn 0 100p

* input from a 100 Ohm driver: zero until the hold ends, then +0.2 V and -0.2 V differential
vinp inp_source 0 pwl(0 0.9 1.2u 0.9 1.201u 1.0 5.6u 1.0 5.601u 0.8)
rinp inp_source inp 100
vinn inn_source 0 pwl(0 0.9 1.2u 0.9 1.201u 0.8 5.6u 0.8 5.601u 1.0)
rinn inn_source inn 100

* control levels, each from its own driver of about 1 kOhm: input closed, legs on VTP and VTN
.subckt level out value=0
vlevel source 0 {value}
rlevel source out 1k
.ends
xbit bit level value=0
xbitb bitb level value={vdd}
xdacon dacon level value=0
xin_en in_en level value={vdd}
xt_swap t_swap level value=0
xres_en res_en level value=0
xclkr clkr level value=0
xcdac_en cdac_en level value={vdd}
xpass pass level value=0
xtrim0 trim0 level value={vdd}
xtrim1 trim1 level value={vdd}
xtrim2 trim2 level value=0
vprer prer_source 0 pwl(0 0 100n 0 300n {vdd} 1.2u {vdd} 1.2002u 0)
rprer prer_source prer 1k

* clock phases held in phi1, each from its own driver
xphi1 phi1 level value={vdd}
xphi1b phi1b level value=0
xphi1e phi1e level value={vdd}
xphi1eb phi1eb level value=0
xphi2 phi2 level value=0
xphi2b phi2b level value={vdd}
xphi2e phi2e level value=0
xphi2eb phi2eb level value={vdd}

xct vdd 0 ibias ib_sc inp inn vcm vrefp vrefn vtp vtn y1p y1n x2p x2n phi1 phi1b phi2 phi2b
+ bit bitb dacon prer in_en t_swap res_en y1p y1n cm cm ct_integrator

* next stage, as the top level connects it
xsc vdd 0 ib_sc y1p y1n x2p x2n vcm vrefp vrefn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkr
+ bit bitb cdac_en pass trim0 trim1 trim2 sc_integrator

* top-level wire loads
cw_y1p y1p 0 25f
cw_y1n y1n 0 25f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f
cw_ib ib_sc 0 30f

.save v(y1p) v(y1n) v(xct.sump) v(xct.sumn)

.control
set num_threads=1
tran 2n 10u 0 2n uic
linearize
let y1 = v(y1p) - v(y1n)
let y1_mid = (v(y1p) + v(y1n)) / 2
let vid = 1000 * (v(xct.sumn) - v(xct.sump))
let slope = deriv(y1) / 1e6

* Each ramp's slope where y1 crosses zero, then the level where the slope has lost 1 %, searched from there towards
* the limit that the ramp runs into. Every measure starts at -100, so one that fails is caught.
set measures = ( t_up slope_up cm_up vid_up t_down slope_down vid_down t_high t_low y1_high y1_low vid_high vid_low )
foreach name $measures
  let $name = -100
end
meas tran t_up when y1=0 rise=1 from=1.25u to=5.6u
meas tran slope_up find slope at=t_up
meas tran cm_up find y1_mid at=t_up
meas tran vid_up find vid at=t_up
meas tran t_down when y1=0 fall=1 from=5.65u
meas tran slope_down find slope at=t_down
meas tran vid_down find vid at=t_down
let edge = 0.99 * slope_up
meas tran t_high when slope=$&edge fall=1 from=$&t_up to=5.6u
let edge = 0.99 * slope_down
meas tran t_low when slope=$&edge rise=1 from=$&t_down
meas tran y1_high find y1 at=$&t_high
meas tran y1_low find y1 at=$&t_low
meas tran vid_high find vid at=$&t_high
meas tran vid_low find vid at=$&t_low

let error = 0
foreach name $measures
  if $name = -100
    let error = 1
  end
end
if abs(cm_up - 0.9) > 0.1
  let error = 1
end
* both ramps must see the same current
if abs(slope_up + slope_down) > 0.02 * slope_up
  let error = 1
end
if error > 0
  echo "Error: a ramp or its 1 % slope edge was not found, the ramps differ, or the output common mode is off"
else
  let range = y1_high
  if -y1_low < range
    let range = -y1_low
  end
  let shift_high = vid_high - vid_up
  let shift_low = vid_low - vid_down
  echo "range_v = $&range"
  echo "y1_high_v = $&y1_high"
  echo "y1_low_v = $&y1_low"
  echo "slope_mid_v_us = $&slope_up"
  echo "ground_shift_high_mv = $&shift_high"
  echo "ground_shift_low_mv = $&shift_low"
end
.endc
.end
