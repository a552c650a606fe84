clock_gen bench: phase timing, early lead, retime delay and current at 40 MHz

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 0.9

* 40 MHz clock, 150 ps edges, 50 Ohm source
vclk clk_source 0 pulse(0 {vdd} 2n 150p 150p 12.35n 25n)
rclk clk_source clk 50

x1 vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc clkr clock_gen

* switch gates, about 150 fF each, with the switch channels at the common mode
xl1 cm phi1 cm vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=16 ad=25.38 as=28.55 pd=179.6 ps=202.1 nrd=0.001657 nrs=0.001657
xl2 cm phi2 cm vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=16 ad=25.38 as=28.55 pd=179.6 ps=202.1 nrd=0.001657 nrs=0.001657
xl3 cm phi1e cm vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=16 ad=25.38 as=28.55 pd=179.6 ps=202.1 nrd=0.001657 nrs=0.001657
xl4 cm phi2e cm vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=16 ad=25.38 as=28.55 pd=179.6 ps=202.1 nrd=0.001657 nrs=0.001657
xl5 cm phi1b cm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208
xl6 cm phi2b cm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208
xl7 cm phi1eb cm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208
xl8 cm phi2eb cm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208

* comparator on CLKC and CLKR, on its own supply, plus one SC block gate on CLKR
vdd_comparator vdd_comparator 0 {vdd}
vinp inp_source 0 0.905
vinn inn_source 0 0.895
rinp inp_source inp 2k
rinn inn_source inn 2k
x2 vdd_comparator vss inp inn clkc clkr vss vss vss vss comp bit bitb dacon prer dout comparator
xl9 vss clkr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl10 vdd clkr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* wire
cw1 phi1 0 30f
cw2 phi2 0 30f
cw3 phi1e 0 30f
cw4 phi2e 0 30f
cw5 phi1b 0 30f
cw6 phi2b 0 30f
cw7 phi1eb 0 30f
cw8 phi2eb 0 30f
cw9 clkc 0 5f
cw10 clkr 0 5f

* comparator outputs
cw11 comp 0 20f
cw12 bit 0 100f
cw13 bitb 0 100f
cw14 dout 0 100f
cw15 dacon 0 30f
cw16 prer 0 30f

.options klu
.control
set num_threads=1
save vdd clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc clkr vdd#branch
tran 10p 200n

let half = v(vdd)[0]/2
let cycles = 3
let gap = vector(2*cycles)
let lead = vector(2*cycles)
let rise_lead = vector(2*cycles)
let skew = vector(8*cycles)
let td_rise = vector(cycles)
let td_fall = vector(cycles)
let clkc_after = vector(cycles)
let clkc_before = vector(cycles)
let w1 = vector(cycles)
let w2 = vector(cycles)
let missing = 0
let k = 0
while k < cycles
  foreach name clk_r clk_f p2_f p2b_r p2e_f p2eb_r p1_r p1b_f p1e_r p1eb_f cc_r cr_r p1_f p1b_r p1e_f p1eb_r p2_r p2b_f p2e_r p2eb_f cc_f cr_f p2_f_next
    let $name = -1
  end
  let t0 = 100n + k*25n
  meas tran clk_r when v(clk)=$&half rise=1 td=$&t0
  meas tran clk_f when v(clk)=$&half fall=1 td=$&t0

  * around the clock rise: phase 2 ends, phase 1 starts
  let tw = clk_r - 1n
  meas tran p2_f when v(phi2)=$&half fall=1 td=$&tw
  meas tran p2b_r when v(phi2b)=$&half rise=1 td=$&tw
  meas tran p2e_f when v(phi2e)=$&half fall=1 td=$&tw
  meas tran p2eb_r when v(phi2eb)=$&half rise=1 td=$&tw
  meas tran p1_r when v(phi1)=$&half rise=1 td=$&tw
  meas tran p1b_f when v(phi1b)=$&half fall=1 td=$&tw
  meas tran p1e_r when v(phi1e)=$&half rise=1 td=$&tw
  meas tran p1eb_f when v(phi1eb)=$&half fall=1 td=$&tw
  meas tran cc_r when v(clkc)=$&half rise=1 td=$&tw
  meas tran cr_r when v(clkr)=$&half rise=1 td=$&tw

  * around the clock fall: phase 1 ends, phase 2 starts
  let tw = clk_f - 1n
  meas tran p1_f when v(phi1)=$&half fall=1 td=$&tw
  meas tran p1b_r when v(phi1b)=$&half rise=1 td=$&tw
  meas tran p1e_f when v(phi1e)=$&half fall=1 td=$&tw
  meas tran p1eb_r when v(phi1eb)=$&half rise=1 td=$&tw
  meas tran p2_r when v(phi2)=$&half rise=1 td=$&tw
  meas tran p2b_f when v(phi2b)=$&half fall=1 td=$&tw
  meas tran p2e_r when v(phi2e)=$&half rise=1 td=$&tw
  meas tran p2eb_f when v(phi2eb)=$&half fall=1 td=$&tw
  meas tran cc_f when v(clkc)=$&half fall=1 td=$&tw
  meas tran cr_f when v(clkr)=$&half fall=1 td=$&tw
  let tw = clk_r + 24n
  meas tran p2_f_next when v(phi2)=$&half fall=1 td=$&tw

  foreach name clk_r clk_f p2_f p2b_r p2e_f p2eb_r p1_r p1b_f p1e_r p1eb_f cc_r cr_r p1_f p1b_r p1e_f p1eb_r p2_r p2b_f p2e_r p2eb_f cc_f cr_f p2_f_next
    let missing = missing + ($name lt 0)
  end

  * gap: last switch of the old phase to open, first of the new one to close
  compose off2 values p2_f p2b_r p2e_f p2eb_r
  compose on1 values p1_r p1b_f p1e_r p1eb_f
  compose off1 values p1_f p1b_r p1e_f p1eb_r
  compose on2 values p2_r p2b_f p2e_r p2eb_f
  let gap[2*k] = vecmin(on1) - vecmax(off2)
  let gap[2*k+1] = vecmin(on2) - vecmax(off1)
  let lead[2*k] = p1_f - p1e_f
  let lead[2*k+1] = p2_f - p2e_f
  let rise_lead[2*k] = p1_r - p1e_r
  let rise_lead[2*k+1] = p2_r - p2e_r
  let skew[8*k] = abs(p1_f - p1b_r)
  let skew[8*k+1] = abs(p2_f - p2b_r)
  let skew[8*k+2] = abs(p1e_f - p1eb_r)
  let skew[8*k+3] = abs(p2e_f - p2eb_r)
  let skew[8*k+4] = abs(p1_r - p1b_f)
  let skew[8*k+5] = abs(p2_r - p2b_f)
  let skew[8*k+6] = abs(p1e_r - p1eb_f)
  let skew[8*k+7] = abs(p2e_r - p2eb_f)
  let td_rise[k] = cr_r - clk_r
  let td_fall[k] = cr_f - clk_f
  let clkc_after[k] = cc_r - p2_f
  let clkc_before[k] = p2_r - cc_f
  let w1[k] = p1_f - p1_r
  let w2[k] = p2_f_next - p2_r
  let k = k + 1
end

meas tran iavg avg i(vdd) from=100n to=175n

let nonoverlap_min_ns = vecmin(gap)*1e9
let nonoverlap_max_ns = vecmax(gap)*1e9
let early_lead_min_ns = vecmin(lead)*1e9
let early_lead_max_ns = vecmax(lead)*1e9
let early_rise_lead_min_ns = vecmin(rise_lead)*1e9
let phase_skew_max_ps = vecmax(skew)*1e12
let phi1_width_ns = vecmin(w1)*1e9
let phi2_width_ns = vecmin(w2)*1e9
let t_d_ns = mean(td_rise)*1e9
let t_d_fall_ns = mean(td_fall)*1e9
let clkc_after_phi2_ns = vecmin(clkc_after)*1e9
let clkc_before_phi2_ns = vecmin(clkc_before)*1e9
let current_ua = -iavg*1e6
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_lead_max_ns = $&early_lead_max_ns"
echo "early_rise_lead_min_ns = $&early_rise_lead_min_ns"
echo "phase_skew_max_ps = $&phase_skew_max_ps"
echo "phi1_width_ns = $&phi1_width_ns"
echo "phi2_width_ns = $&phi2_width_ns"
echo "t_d_ns = $&t_d_ns"
echo "t_d_fall_ns = $&t_d_fall_ns"
echo "clkc_after_phi2_ns = $&clkc_after_phi2_ns"
echo "clkc_before_phi2_ns = $&clkc_before_phi2_ns"
echo "current_ua = $&current_ua"
echo "missing_edges = $&missing"
.endc
.end
