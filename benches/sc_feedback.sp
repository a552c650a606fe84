SC integrator feedback factor: the summing nodes against x2 in the integrating phase, at TRIM = 0 and 7
* CLK is held low, so the clock generator holds the integrating phase. A test current into the outputs is the
* only drive, so the summing nodes follow x2 through the feedback network alone, with its switches and wiring.

vdd vdd 0 {vdd}
vss vss 0 0

* references and common mode through 50 Ohm
vcm0 cm0 0 0.9
rcm cm0 vcm 50
vrefp0 refp0 0 1.4
rrefp refp0 vrefp 50
vrefn0 refn0 0 0.4
rrefn refn0 vrefn 50

* 10 uA bias into the CT integrator, whose mirror sinks the SC stage's bias (IB_SC)
ibias vdd ibias 10u
rbias vdd ibias 10meg

* CLK low through 50 Ohm
vclk clk0 0 0
rclk clk0 clk 50
xclk vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc clkr clock_gen

* y1 from the CT stage through 200 Ohm
vyp yp0 0 0.9
vyn yn0 0 0.9
ryp yp0 inp 200
ryn yn0 inn 200

* run mode: C-DAC on, pass-through off
vhigh high0 0 {vdd}
rhigh high0 high 1k
vlow low0 0 0
rlow low0 low 1k
vtrim trim0 0 0
rtrim0 trim0 trim_a 1k
rtrim1 trim0 trim_b 1k
rtrim2 trim0 trim_c 1k

* The comparator's retiming latch holds its state with CLK low, and an operating point leaves it either way
* even with a nodeset, so the bit comes from the bench through 1 kOhm instead.
vbit bit0 0 0
rbit bit0 bit 1k
vbitb bitb0 0 {vdd}
rbitb bitb0 bitb 1k

xdut vdd vss ib_sc inp inn outp outn vcm vrefp vrefn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkr
+ bit bitb high low trim_a trim_b trim_c sc_integrator

* comparator as the load on x2, its own outputs on the R-DAC decode and pad loads
xcmp vdd vss outp outn clkc clkr high high low low comp cbit cbitb dacon prer dout comparator
xlb1 vss cbit vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xlb2 vdd cbit vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xlb3 vss cbitb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xlb4 vdd cbitb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
cwb1 cbit 0 40f
cwb2 cbitb 0 40f
cwc comp 0 20f
cwd dacon 0 30f
cwp prer 0 30f
cwo dout 0 100f

* The CT integrator loads x2 with its C_g branch and sinks the SC bias. S_pre holds its y1 near zero with the
* legs on VTP and VTN, because the bench drives the SC input itself, and RES_EN switches C_g with the clock
* as in run mode.
xct vdd vss ibias ib_sc vcm vcm vcm vrefp vrefn vcm vcm y1p_ct y1n_ct outp outn phi1 phi1b phi2 phi2b
+ low high low high low low high y1p_ct y1n_ct cm_ct cm_ct ct_integrator
cw_y1p_ct y1p_ct 0 25f
cw_y1n_ct y1n_ct 0 25f
cw_ib ib_sc 0 30f

* The summing nodes and CMC hold their level as charge in run mode, which an operating point can't see. Each
* gets a 1 GOhm path for DC only: across Cf2 its pole sits at 0.2 kHz, and CMC sits VCM - VBC under the
* output common mode, as the refresh capacitors hold it.
rdcp xdut.sump outp 1g
rdcn xdut.sumn outn 1g
rcmp outp cmsense 1g
rcmn outn cmsense 1g
eshift xdut.cmc cmsense xdut.vbc vcm 1

* differential test current into the outputs
iinjp 0 outp dc 0 ac 0.5
iinjn 0 outn dc 0 ac -0.5

.csparam vdd_level = {vdd}

.control
set num_threads=1

* results live in the const plot, so they survive each new analysis
setplot const
let beta = vector(8)
let phase = vector(4)
let levels = vector(5)
let bad_levels = 0
let c_in = vector(4)
let c_switch = vector(4)
let missing = 0

* states 0 to 3: TRIM = 0 with bit 0 and 1, then TRIM = 7 with bit 0 and 1
let state = 0
while state lt 4
  let trim_code = floor(state/2)
  let bit_value = state - 2*trim_code
  let high_level = vdd_level*trim_code
  alter vtrim dc = $&high_level
  let high_level = vdd_level*bit_value
  alter vbit dc = $&high_level
  let high_level = vdd_level*(1 - bit_value)
  alter vbitb dc = $&high_level
  op

  * the integrating phase of run mode: PHI2 and PHI2E closed, PHI1, PHI1E and the reset switch open, and the
  * trim and bit as set
  let levels[0] = v(phi2)/v(vdd)
  let levels[1] = v(phi2e)/v(vdd)
  let levels[2] = 1 - v(phi1)/v(vdd)
  let levels[3] = 1 - v(phi1e)/v(vdd)
  let levels[4] = 1 - v(xdut.reset)/v(vdd)
  let bad_levels = bad_levels + (vecmin(levels) lt 0.95)
  let bad_levels = bad_levels + (abs(v(xdut.en_t0)/v(vdd) - trim_code) gt 0.05)
  let bad_levels = bad_levels + (abs(v(xdut.en_t2)/v(vdd) - trim_code) gt 0.05)
  let bad_levels = bad_levels + (abs(v(xdut.bitsel_base)/v(vdd) - bit_value) gt 0.05)

  let c_in[state] = @m.xdut.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let c_switch[state] = @m.xdut.xs4pn.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xs4pp.msky130_fd_pr__pfet_01v8_lvt[cgg]
  ac dec 20 100k 100meg
  let ratio = (v(xdut.sump) - v(xdut.sumn))/(v(outp) - v(outn))
  let size = mag(ratio)
  let angle = 180/pi*cph(ratio)
  let at1 = -1
  let at10 = -1
  let angle10 = -1000
  meas ac at1 find size at=1meg
  meas ac at10 find size at=10meg
  meas ac angle10 find angle at=10meg
  let beta[2*state] = at1
  let beta[2*state + 1] = at10
  let phase[state] = abs(angle10)
  let missing = missing + (at1 lt 0) + (at10 lt 0) + (angle10 lt -999)
  let state = state + 1
end

* capacitor ratio from the kit's values at this corner; the remainder is what else loads the summing node
setplot const
let c_f2 = @c.xdut.xcf2p.c1[capacitance]
let c_s = @c.xdut.xcsp.c1[capacitance]
let c_dac = @c.xdut.xcdbasep.c1[capacitance] + @c.xdut.xcdt0p.c1[capacitance]
let c_dac = c_dac + @c.xdut.xcdt1p.c1[capacitance] + @c.xdut.xcdt2p.c1[capacitance]
let cap_ratio = c_f2/(c_f2 + c_s + c_dac + c_in[0])
let worst = vecmin(beta)
let other = c_f2/worst - c_f2 - c_s - c_dac - c_in[0]

if missing gt 0 | bad_levels gt 0
  echo "Error: $&missing measures missing, $&bad_levels operating points outside the integrating phase"
else
  let feedback_factor_trim0 = vecmin(beta[0,3])
  let feedback_factor_trim7 = vecmin(beta[4,7])
  let phase_deg = vecmax(phase)
  let c_in_ff = 1e15*c_in[0]
  let c_s4_ff = 1e15*c_switch[0]
  let c_other_ff = 1e15*other
  echo "feedback_factor = $&worst"
  echo "feedback_factor_trim0 = $&feedback_factor_trim0"
  echo "feedback_factor_trim7 = $&feedback_factor_trim7"
  echo "phase_deg = $&phase_deg"
  echo "cap_ratio = $&cap_ratio"
  echo "c_in_ff = $&c_in_ff"
  echo "c_s4_gate_ff = $&c_s4_ff"
  echo "c_other_ff = $&c_other_ff"
end
.endc
.end
