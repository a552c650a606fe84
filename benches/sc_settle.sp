sc_settle: SC integrator settling on full-scale steps in run mode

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

* 40 MHz clock through 50 Ohm, 150 ps edges; cycles 22 and 23 stay low 50 ns longer
vclk clk0 0 pwl(
+ 0 0 2n 0 2.15n {vdd} 14.5n {vdd} 14.65n 0 27n 0 27.15n {vdd} 39.5n {vdd}
+ 39.65n 0 52n 0 52.15n {vdd} 64.5n {vdd} 64.65n 0 77n 0 77.15n {vdd} 89.5n {vdd}
+ 89.65n 0 102n 0 102.15n {vdd} 114.5n {vdd} 114.65n 0 127n 0 127.15n {vdd} 139.5n {vdd}
+ 139.65n 0 152n 0 152.15n {vdd} 164.5n {vdd} 164.65n 0 177n 0 177.15n {vdd} 189.5n {vdd}
+ 189.65n 0 202n 0 202.15n {vdd} 214.5n {vdd} 214.65n 0 227n 0 227.15n {vdd} 239.5n {vdd}
+ 239.65n 0 252n 0 252.15n {vdd} 264.5n {vdd} 264.65n 0 277n 0 277.15n {vdd} 289.5n {vdd}
+ 289.65n 0 302n 0 302.15n {vdd} 314.5n {vdd} 314.65n 0 327n 0 327.15n {vdd} 339.5n {vdd}
+ 339.65n 0 352n 0 352.15n {vdd} 364.5n {vdd} 364.65n 0 377n 0 377.15n {vdd} 389.5n {vdd}
+ 389.65n 0 402n 0 402.15n {vdd} 414.5n {vdd} 414.65n 0 427n 0 427.15n {vdd} 439.5n {vdd}
+ 439.65n 0 452n 0 452.15n {vdd} 464.5n {vdd} 464.65n 0 477n 0 477.15n {vdd} 489.5n {vdd}
+ 489.65n 0 502n 0 502.15n {vdd} 514.5n {vdd} 514.65n 0 527n 0 527.15n {vdd} 539.5n {vdd}
+ 539.65n 0 552n 0 552.15n {vdd} 564.5n {vdd} 564.65n 0 627n 0 627.15n {vdd} 639.5n {vdd}
+ 639.65n 0 702n 0 702.15n {vdd})
rclk clk0 clk 50
xclk vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc clkr clock_gen

* y1 from the CT stage through 200 Ohm: pass-through warm-up, then +-0.63 V
vyp yp0 0 pwl(
+ 0 0.841 503n 0.841 503.15n 1.215 528n 1.215 528.15n 0.585 553n 0.585 553.15n 1.215 628n 1.215
+ 628.15n 0.585)
vyn yn0 0 pwl(
+ 0 0.959 503n 0.959 503.15n 0.585 528n 0.585 528.15n 1.215 553n 1.215 553.15n 0.585 628n 0.585
+ 628.15n 1.215)
ryp yp0 inp 200
ryn yn0 inn 200

* forced bit and pass-through, changing 0.5 ns after CLK rise
vfbit fbit0 0 pwl(
+ 0 {vdd} 502.5n {vdd} 502.65n 0 527.5n 0 527.65n {vdd} 552.5n {vdd} 552.65n 0 627.5n 0
+ 627.65n {vdd})
rfbit fbit0 fbit 1k
vpass pass0 0 pwl(
+ 0 {vdd} 502.5n {vdd} 502.65n 0)
rpass pass0 pass 1k
vhigh high0 0 {vdd}
rhigh high0 high 1k
vlow low0 0 0
rlow low0 low 1k

xdut vddsc vss ib_sc inp inn outp outn vcm vrefp vrefn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkr
+ bit bitb high pass high high high sc_integrator

* comparator with the bit forced through its mux and retiming flop
xcmp vdd vss outp outn clkc clkr high fbit low low comp bit bitb dacon prer dout comparator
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

* MIM test capacitors with the integrator's geometries, charged by a 0.1 V/ns ramp
vramp ramp 0 pwl(0 0 2n 0 12n 1)
vcu ramp ru 0
xcu ru 0 sky130_fd_pr__cap_mim_m3_1 W=4.322 L=4.322 MF=1 m=1
vcb ramp rb 0
xcb rb 0 sky130_fd_pr__cap_mim_m3_1 W=5.9 L=5.9 MF=1 m=1
vct ramp rt 0
xctrim rt 0 sky130_fd_pr__cap_mim_m3_1 W=2.057 L=2.057 MF=1 m=1

.option method=gear klu
.control
set num_threads=1
save vdd outp outn phi2 phi2e phi1e inp inn vrefp vrefn vcu#branch vcb#branch vct#branch vddsc#branch

* results live in the const plot, so they survive each new transient
setplot const
let t1 = vector(2)
let t01 = vector(2)
let static_pct = vector(2)
let density = vector(2)
let a2 = vector(2)
let bad = vector(2)*0
let missing = vector(2)*0
let supply = vector(2)*0
let case = 0
while case lt 2
  if case = 1
    * alterparam can't reach the kit's sw_cap_mim_ca, so each MIM in the deck is altered to
    * 2.23 fF/um2 and keeps the corner's edge bias
    let scale = 2.23e-15/density[0]
    foreach cap c.xdut.xcsp.c1 c.xdut.xcsn.c1 c.xdut.xcf2p.c1 c.xdut.xcf2n.c1
      set total = @{$cap}[capacitance]
      set mult = @{$cap}[m]
      let c_new = $total/$mult*scale
      alter $cap capacitance = $&c_new
    end
    foreach cap c.xdut.xcdbasep.c1 c.xdut.xcdbasen.c1 c.xdut.xcdt0p.c1 c.xdut.xcdt0n.c1 c.xdut.xcdt1p.c1 c.xdut.xcdt1n.c1 c.xdut.xcdt2p.c1 c.xdut.xcdt2n.c1
      set total = @{$cap}[capacitance]
      set mult = @{$cap}[m]
      let c_new = $total/$mult*scale
      alter $cap capacitance = $&c_new
    end
    foreach cap c.xdut.xccp.c1 c.xdut.xccn.c1 c.xdut.xcrp.c1 c.xdut.xcrn.c1
      set total = @{$cap}[capacitance]
      set mult = @{$cap}[m]
      let c_new = $total/$mult*scale
      alter $cap capacitance = $&c_new
    end
    * C_g inside the drawn core keeps the corner's density, because extraction renames its devices. It loads x2
    * in PHI1 only.
    foreach cap c.xcu.c1 c.xcb.c1 c.xctrim.c1
      set total = @{$cap}[capacitance]
      set mult = @{$cap}[m]
      let c_new = $total/$mult*scale
      alter $cap capacitance = $&c_new
    end
  end
  tran 10p 704n 0 100p
  let half = v(vdd)[0]/2
  let x2 = v(outp) - v(outn)

  * MIM density and edge bias from two test capacitors of different size
  meas tran i_unit avg i(vcu) from=4n to=10n
  meas tran i_base avg i(vcb) from=4n to=10n
  meas tran i_trim avg i(vct) from=4n to=10n
  let ratio = sqrt(i_base/i_unit)
  let edge = (5.9 - ratio*4.322)/(ratio - 1)
  let density[case] = i_unit/1e8/((4.322 + edge)^2)
  let a2[case] = (i_base + 7*i_trim)/(20*i_unit)

  * a failed meas keeps its old value, so every edge starts at -1 and is counted if still there
  foreach name rise_up fall_up sample_up rise_down fall_down sample_down rise_up_long fall_up_long sample_up_long rise_down_long fall_down_long sample_down_long
    let $name = -1
  end

  * cycle M steps up, M+1 down; M+2 and M+3 repeat them with a long PHI2. x2 is read before the
  * sampling edge, because the floating top plates kick it in the gap before PHI2.
  let tw = 513.5n
  meas tran rise_up when v(phi2)=$&half rise=1 td=$&tw
  meas tran fall_up when v(phi2e)=$&half fall=1 td=$&rise_up
  meas tran sample_up when v(phi1e)=$&half fall=1 td=$&tw
  let tb = sample_up - 0.5n
  meas tran start_up find x2 at=$&tb
  let tb = fall_up - 0.1n
  meas tran end_up find x2 at=$&tb
  let tw = 538.5n
  meas tran rise_down when v(phi2)=$&half rise=1 td=$&tw
  meas tran fall_down when v(phi2e)=$&half fall=1 td=$&rise_down
  meas tran sample_down when v(phi1e)=$&half fall=1 td=$&tw
  let tb = sample_down - 0.5n
  meas tran start_down find x2 at=$&tb
  let tb = fall_down - 0.1n
  meas tran end_down find x2 at=$&tb
  let tw = 563.5n
  meas tran rise_up_long when v(phi2)=$&half rise=1 td=$&tw
  meas tran fall_up_long when v(phi2e)=$&half fall=1 td=$&rise_up_long
  meas tran sample_up_long when v(phi1e)=$&half fall=1 td=$&tw
  let tb = sample_up_long - 0.5n
  meas tran start_up_long find x2 at=$&tb
  let tb = fall_up_long - 0.1n
  meas tran end_up_long find x2 at=$&tb
  let tw = 638.5n
  meas tran rise_down_long when v(phi2)=$&half rise=1 td=$&tw
  meas tran fall_down_long when v(phi2e)=$&half fall=1 td=$&rise_down_long
  meas tran sample_down_long when v(phi1e)=$&half fall=1 td=$&tw
  let tb = sample_down_long - 0.5n
  meas tran start_down_long find x2 at=$&tb
  let tb = fall_down_long - 0.1n
  meas tran end_down_long find x2 at=$&tb
  let tb = sample_up_long - 0.5n
  meas tran y1p find v(inp) at=$&tb
  meas tran y1n find v(inn) at=$&tb
  let tb = rise_up_long + 5n
  meas tran refp find v(vrefp) at=$&tb
  meas tran refn find v(vrefn) at=$&tb
  foreach name rise_up fall_up sample_up rise_down fall_down sample_down rise_up_long fall_up_long sample_up_long rise_down_long fall_down_long sample_down_long
    let missing[case] = missing[case] + ($name lt 0)
  end
  let step_up = end_up_long - start_up_long
  let step_down = end_down_long - start_down_long
  let ideal = 0.45*(y1p - y1n) + a2[case]*(refp - refn)
  let static_pct[case] = 100*(step_up - ideal)/ideal
  meas tran i_sc avg i(vddsc) from=502n to=552n
  let supply[case] = -i_sc

  * last moment outside the band, from the PHI2 rise until PHI2E opens the summing node
  let worst1 = 0
  let worst01 = 0
  let dir = 0
  while dir lt 2
    if dir = 0
      let final = start_up + step_up
      let size = abs(step_up)
      let t_on = rise_up
      let t_off = fall_up - 0.1n
    else
      let final = start_down + step_down
      let size = abs(step_down)
      let t_on = rise_down
      let t_off = fall_down - 0.1n
    end
    let tol = 0
    while tol lt 2
      let band = size*0.01
      if tol = 1
        let band = size*0.001
      end
      let outside = abs(x2 - final) - band
      let last = -1
      meas tran late find outside at=$&t_off
      meas tran last when outside=0 cross=last from=$&t_on to=$&t_off
      let missing[case] = missing[case] + (last lt 0)
      let settle = last - t_on
      * still outside at the end of PHI2: report the whole phase and flag it
      if late gt 0
        let settle = t_off - t_on
        let bad[case] = bad[case] + 1
      end
      if tol = 0
        if settle gt worst1
          let worst1 = settle
        end
      else
        if settle gt worst01
          let worst01 = settle
        end
      end
      let tol = tol + 1
    end
    let dir = dir + 1
  end
  let t1[case] = worst1
  let t01[case] = worst01
  let case = case + 1
end

let t_1pct_ns = vecmax(t1)*1e9
let t_01pct_ns = vecmax(t01)*1e9
let t_1pct_ns_corner_mim = t1[0]*1e9
let t_1pct_ns_high_mim = t1[1]*1e9
let t_01pct_ns_corner_mim = t01[0]*1e9
let t_01pct_ns_high_mim = t01[1]*1e9
let static_error_pct = static_pct[0]
let static_error_pct_high_mim = static_pct[1]
let mim_density_ff_um2 = density[0]*1e15
let mim_density_ff_um2_high_mim = density[1]*1e15
let a2_ratio = a2[0]
let unsettled = bad[0] + bad[1]
let current_ua = supply[0]*1e6
let missing_edges = missing[0] + missing[1]
echo "t_1pct_ns = $&t_1pct_ns"
echo "t_01pct_ns = $&t_01pct_ns"
echo "t_1pct_ns_corner_mim = $&t_1pct_ns_corner_mim"
echo "t_1pct_ns_high_mim = $&t_1pct_ns_high_mim"
echo "t_01pct_ns_corner_mim = $&t_01pct_ns_corner_mim"
echo "t_01pct_ns_high_mim = $&t_01pct_ns_high_mim"
echo "static_error_pct = $&static_error_pct"
echo "static_error_pct_high_mim = $&static_error_pct_high_mim"
echo "mim_density_ff_um2 = $&mim_density_ff_um2"
echo "mim_density_ff_um2_high_mim = $&mim_density_ff_um2_high_mim"
echo "a2_ratio = $&a2_ratio"
echo "unsettled = $&unsettled"
echo "missing_edges = $&missing_edges"
echo "current_ua = $&current_ua"
.endc
.end
