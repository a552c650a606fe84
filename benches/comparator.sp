comparator bench: decision time, retiming, BIT skew, kickback and current at 40 MHz

vdd vdd 0 {vdd}
vdd_aux vdd_aux 0 {vdd}
vss vss 0 0

* 40 MHz clock through 50 Ohm into the real clock generator
vclk clk_source 0 pulse(0 {vdd} 2n 150p 150p 12.35n 25n)
rclk clk_source clk 50
xclock vdd_aux vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc clkr clock_gen

* switch gates on the phases, about 150 fF each
vcm cm 0 0.9
xl1 cm phi1 cm vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=16 ad=25.38 as=28.55 pd=179.6 ps=202.1 nrd=0.001657 nrs=0.001657
xl2 cm phi2 cm vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=16 ad=25.38 as=28.55 pd=179.6 ps=202.1 nrd=0.001657 nrs=0.001657
xl3 cm phi1e cm vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=16 ad=25.38 as=28.55 pd=179.6 ps=202.1 nrd=0.001657 nrs=0.001657
xl4 cm phi2e cm vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=16 ad=25.38 as=28.55 pd=179.6 ps=202.1 nrd=0.001657 nrs=0.001657
xl5 cm phi1b cm vdd_aux sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208
xl6 cm phi2b cm vdd_aux sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208
xl7 cm phi1eb cm vdd_aux sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208
xl8 cm phi2eb cm vdd_aux sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208
cw1 phi1 0 30f
cw2 phi2 0 30f
cw3 phi1e 0 30f
cw4 phi2e 0 30f
cw5 phi1b 0 30f
cw6 phi2b 0 30f
cw7 phi1eb 0 30f
cw8 phi2eb 0 30f

* SC block gate on CLKR
xl9 vss clkr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl10 vdd_aux clkr vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cw9 clkc 0 5f
cw10 clkr 0 5f

* x2 held by the SC OTA, about 2 kOhm, a new level each phase 2 (full swing is 0.6 V to 1.2 V)
vinp inp_source 0 pwl(0n 0.7500 40.5n 0.7500 40.65n 0.9005 65.5n 0.9005 65.65n 0.8995 90.5n 0.8995 90.65n 1.0500
+ 115.5n 1.0500 115.65n 0.7500 165.5n 0.7500 165.65n 1.0500 190.5n 1.0500 190.65n 0.7500 215.5n 0.7500 215.65n 1.2000
+ 240.5n 1.2000 240.65n 0.6000)
vinn inn_source 0 pwl(0n 1.0500 40.5n 1.0500 40.65n 0.8995 65.5n 0.8995 65.65n 0.9005 90.5n 0.9005 90.65n 0.7500
+ 115.5n 0.7500 115.65n 1.0500 165.5n 1.0500 165.65n 0.7500 190.5n 0.7500 190.65n 1.0500 215.5n 1.0500 215.65n 0.6000
+ 240.5n 0.6000 240.65n 1.2000)
rinp inp_source inp 2k
rinn inn_source inn 2k
cinp inp 0 20f
cinn inn 0 20f

* sequencer flops, 0.5 ns after CLK rise
vforce_en force_en_source 0 pwl(0n 0 152.5n 0 152.65n {vdd} 202.5n {vdd} 202.65n 0)
vforce_bit force_bit_source 0 pwl(0n 0 152.5n 0 152.65n {vdd} 177.5n {vdd} 177.65n 0)
vrdac_en rdac_en_source 0 pwl(0n 0 77.5n 0 77.65n {vdd} 127.5n {vdd} 127.65n 0)
vpre pre_source 0 pwl(0n 0 102.5n 0 102.65n {vdd} 177.5n {vdd} 177.65n 0)
rforce_en force_en_source force_en 1k
rforce_bit force_bit_source force_bit 1k
rrdac_en rdac_en_source rdac_en 1k
rpre pre_source pre 1k

x1 vdd vss inp inn clkc clkr force_en force_bit rdac_en pre comp bit bitb dacon prer dout comparator

* sequencer input, DAC decode gates, pin
ccomp comp 0 20f
xl11 bit_load bit vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.02071 nrs=0.02071
xl12 bit_load bit vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143
xl13 bitb_load bitb vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.02071 nrs=0.02071
xl14 bitb_load bitb vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143
cbit bit 0 40f
cbitb bitb 0 40f
xl15 dacon_load dacon vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143
xl16 dacon_load dacon vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286
xl17 prer_load prer vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143
xl18 prer_load prer vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286
cdout dout 0 100f

.options klu
.control
set num_threads=1
save vdd clk clkc clkr inp inn inp_source inn_source comp bit bitb dacon prer dout vdd#branch
tran 10p 277n

let half = v(vdd)[0]/2
let kick = abs(v(inp) - v(inp_source))
let kick_n = abs(v(inn) - v(inn_source))
let kick_dm = abs(v(inp) - v(inn) - v(inp_source) + v(inn_source))

* +1 mV, -1 mV, +300 mV, -300 mV, then full swing, each one flips the bit
compose cycles values 2 3 4 5 9 10
let count = length(cycles)
let decision = vector(count)
let to_bit = vector(count)
let skew = vector(count)
let margin = vector(count)
let kick_se = vector(count)
let kick_diff = vector(count)
let missing = 0
let k = 0
while k < count
  foreach name clk_r cc_r cr_r comp_x bit_x bitb_x kp kn kd
    let $name = -1
  end
  let t0 = cycles[k]*25n + 1n
  meas tran clk_r when v(clk)=$&half rise=1 td=$&t0
  meas tran cc_r when v(clkc)=$&half rise=1 td=$&t0
  meas tran cr_r when v(clkr)=$&half rise=1 td=$&t0
  meas tran comp_x when v(comp)=$&half cross=1 td=$&t0
  meas tran bit_x when v(bit)=$&half cross=1 td=$&t0
  meas tran bitb_x when v(bitb)=$&half cross=1 td=$&t0
  let tk = cc_r + 1n
  meas tran kp find kick at=$&tk
  meas tran kn find kick_n at=$&tk
  meas tran kd find kick_dm at=$&tk
  foreach name clk_r cc_r cr_r comp_x bit_x bitb_x kp kn kd
    let missing = missing + ($name lt 0)
  end
  let decision[k] = comp_x - cc_r
  let to_bit[k] = bit_x - clk_r
  let skew[k] = abs(bit_x - bitb_x)
  let margin[k] = cr_r - comp_x
  let kick_se[k] = kp
  if kn gt kp
    let kick_se[k] = kn
  end
  let kick_diff[k] = kd
  let k = k + 1
end

* flop outputs in the middle of every cycle against the expected values
compose bit_expected values 0 0 1 0 1 0 1 0 0 1 0
compose dacon_expected values 0 0 0 1 1 0 0 0 0 0 0
compose prer_expected values 0 0 0 0 1 1 1 0 0 0 0
let errors = 0
let k = 1
while k < 11
  let ts = k*25n + 12n
  foreach name bit_v bitb_v dacon_v prer_v dout_v
    let $name = -1
  end
  meas tran bit_v find v(bit) at=$&ts
  meas tran bitb_v find v(bitb) at=$&ts
  meas tran dacon_v find v(dacon) at=$&ts
  meas tran prer_v find v(prer) at=$&ts
  meas tran dout_v find v(dout) at=$&ts
  let errors = errors + (abs(bit_v/v(vdd)[0] - bit_expected[k]) gt 0.1)
  let errors = errors + (abs(bitb_v/v(vdd)[0] - 1 + bit_expected[k]) gt 0.1)
  let errors = errors + (abs(dout_v/v(vdd)[0] - bit_expected[k]) gt 0.1)
  let errors = errors + (abs(dacon_v/v(vdd)[0] - dacon_expected[k]) gt 0.1)
  let errors = errors + (abs(prer_v/v(vdd)[0] - prer_expected[k]) gt 0.1)
  let k = k + 1
end

meas tran iavg avg i(vdd) from=52n to=277n

let decision_ns_1mv = vecmax(decision[0,1])*1e9
let decision_ns_300mv = vecmax(decision[2,3])*1e9
let decision_ns_600mv = vecmax(decision[4,5])*1e9
let clk_to_bit_ns = vecmax(to_bit)*1e9
let bit_skew_ps = vecmax(skew)*1e12
let kickback_mv = vecmax(kick_se)*1e3
let kickback_dm_mv = vecmax(kick_diff)*1e3
let margin_ns = vecmin(margin)*1e9
let current_ua = -iavg*1e6
echo "decision_ns_1mv = $&decision_ns_1mv"
echo "decision_ns_300mv = $&decision_ns_300mv"
echo "decision_ns_600mv = $&decision_ns_600mv"
echo "clk_to_bit_ns = $&clk_to_bit_ns"
echo "bit_skew_ps = $&bit_skew_ps"
echo "kickback_mv = $&kickback_mv"
echo "kickback_dm_mv = $&kickback_dm_mv"
echo "margin_ns = $&margin_ns"
echo "current_ua = $&current_ua"
echo "retime_errors = $&errors"
echo "missing_edges = $&missing"
.endc
.end
