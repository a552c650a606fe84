SC integrator output range: x2 stepped through its range by a constant y1, with the comparator and C_g as load
* The step of every cycle is compared with the steps near zero. Cycles 0 to 3 pass y1 through, cycles 4 to 19
* integrate +0.222 V (about 100 mV a step) into the positive limit, and cycles 20 to 51 integrate -0.222 V into the
* negative one. The C-DAC stays in its zero state.

vdd vdd 0 {vdd}
vss vss 0 0
* the integrator's own supply, for its current
vddsc vddsc 0 {vdd}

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

* 40 MHz clock through 50 Ohm, 150 ps edges, rising at 2 ns + k 25 ns
vclk clk0 0 pulse(0 {vdd} 2n 150p 150p 12.35n 25n)
rclk clk0 clk 50
xclk vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc clkr clock_gen

* y1 from the CT stage through 200 Ohm, changing 0.5 ns after CLK rises in cycle 20
vyp yp0 0 pwl(0 1.011 502.5n 1.011 502.65n 0.789)
vyn yn0 0 pwl(0 0.789 502.5n 0.789 502.65n 1.011)
ryp yp0 inp 200
ryn yn0 inn 200

* pass-through until cycle 4, forced bit 0, C-DAC off
vpass pass0 0 pwl(0 {vdd} 102.5n {vdd} 102.65n 0)
rpass pass0 pass 1k
vhigh high0 0 {vdd}
rhigh high0 high 1k
vlow low0 0 0
rlow low0 low 1k

xdut vddsc vss ib_sc inp inn outp outn vcm vrefp vrefn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkr
+ bit bitb low pass high high high sc_integrator

* comparator with the bit forced through its mux and retiming flop
xcmp vdd vss outp outn clkc clkr high low low low comp bit bitb dacon prer dout comparator
* R-DAC decode and pad loads on the comparator outputs
xlb1 vss bit vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xlb2 vdd bit vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xlb3 vss bitb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xlb4 vdd bitb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
cwb1 bit 0 40f
cwb2 bitb 0 40f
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

.option method=gear klu
.save v(outp) v(outn) v(phi2e) v(vdd)

.control
set num_threads=1
tran 10p 1.31u 0 100p
let half = v(vdd)[0] / 2
let x2 = v(outp) - v(outn)

* x2 at the end of every integrating phase, 0.1 ns before PHI2E opens the summing node
let count = 52
let times = vector(count) * 0 - 1
let levels = vector(count) * 0
let edge = 0
while edge < count
  let fall = edge + 1
  let opening = -1
  meas tran opening when v(phi2e)=$&half fall=$&fall
  if opening gt 0
    let moment = opening - 0.1n
    let level = -100
    meas tran level find x2 at=$&moment
    if level gt -99
      let times[edge] = moment
      let levels[edge] = level
    end
  end
  let edge = edge + 1
end
let missing = 0
if vecmin(times) < 0
  let missing = 1
end

* Steps of each ramp. A step belongs to the ramp whose y1 the stage sampled at the CLK fall before it, and the
* steps that start and end within 0.35 V of zero give each ramp's reference.
let up_sum = 0
let up_count = 0
let down_sum = 0
let down_count = 0
let index = 0
while index lt count - 1
  let start = levels[index]
  let finish = levels[index + 1]
  if abs(start) lt 0.35 & abs(finish) lt 0.35
    if times[index] gt 100n & times[index + 1] lt 515n
      let up_sum = up_sum + finish - start
      let up_count = up_count + 1
    end
    if times[index + 1] gt 515n
      let down_sum = down_sum + finish - start
      let down_count = down_count + 1
    end
  end
  let index = index + 1
end
if up_count lt 2 | down_count lt 2
  let missing = missing + 1
  let up_count = 1
  let down_count = 1
end
let up_step = up_sum / up_count
let down_step = down_sum / down_count

* Going out from zero, the edge lies where a step first falls 1 % short of the reference, interpolated between the
* end of the last full step and the end of the short one.
let edge_high = 0
let edge_low = 0
let found_high = 0
let found_low = 0
let previous_end = 0
let previous_ratio = 1
let index = 0
while index lt count - 1
  let finish = levels[index + 1]
  if times[index] gt 100n & times[index + 1] lt 515n & finish gt 0 & found_high = 0
    let ratio = (finish - levels[index]) / up_step
    if ratio lt 0.99
      let edge_high = previous_end + (finish - previous_end) * (previous_ratio - 0.99) / (previous_ratio - ratio)
      let found_high = 1
    else
      let previous_end = finish
      let previous_ratio = ratio
    end
  end
  let index = index + 1
end
let previous_end = 0
let previous_ratio = 1
let index = 0
while index lt count - 1
  let finish = levels[index + 1]
  if times[index + 1] gt 515n & finish lt 0 & found_low = 0
    let ratio = (finish - levels[index]) / down_step
    if ratio lt 0.99
      let edge_low = previous_end + (finish - previous_end) * (previous_ratio - 0.99) / (previous_ratio - ratio)
      let found_low = 1
    else
      let previous_end = finish
      let previous_ratio = ratio
    end
  end
  let index = index + 1
end

if missing gt 0 | found_high = 0 | found_low = 0
  echo "Error: $&missing samples or measures missing, or a ramp never reached its limit (high $&found_high, low $&found_low)"
else
  let range = edge_high
  if -edge_low lt range
    let range = -edge_low
  end
  let step_mv = 1000 * up_step
  echo "range_v = $&range"
  echo "x2_high_v = $&edge_high"
  echo "x2_low_v = $&edge_low"
  echo "step_mv = $&step_mv"
end
.endc
.end
