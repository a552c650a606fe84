CT OTA differential and common-mode loop gain with the integrator load, both clock-phase states

* supply, bias and bench sources
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 100p
vtp vtp_source 0 0.9
rtp vtp_source vtp 10
ctp vtp 0 100p
vtn vtn_source 0 0.9
rtn vtn_source vtn 10
ctn vtn 0 100p
vrefp vrefp_source 0 1.4
rrefp vrefp_source vrefp 10
crefp vrefp 0 100p
vrefn vrefn_source 0 0.4
rrefn vrefn_source vrefn 10
crefn vrefn 0 100p
vinp inp_source 0 0.9
rinp inp_source inp 1k
vinn inn_source 0 0.9
rinn inn_source inn 1k
vx2p x2p_source 0 0.9
rx2p x2p_source x2p 200
vx2n x2n_source 0 0.9
rx2n x2n_source x2n 200

* switch gate levels and the SC sampling switch, which starts in its phi1 state
von on_source 0 {vdd}
ron on_source on 1k
voff off_source 0 0
roff off_source off 1k
vsample sample_source 0 {vdd}
rsample sample_source sample 1k
vsampleb sampleb_source 0 0
rsampleb sampleb_source sampleb 1k

* SC OTA bias diode on IB_SC
xibsc ib_sc ib_sc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

* amplifier, its outputs aop and aon reach the network through the Tian probes
x1 vdd 0 ibias ib_sc sumn sump aop aon vcm cmo cmi ct_ota

* differential probes, where the voltage sources break the loop and the current sources inject on the network side
vprobep outp aop dc 0 ac 0
iprobep 0 outp dc 0 ac 0
vproben outn aon dc 0 ac 0
iproben 0 outn dc 0 ac 0

* common-mode probe between CMO and CMI
vprobec cmi cmo dc 0 ac 0
iprobec 0 cmi dc 0 ac 0

.subckt bench_tg a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xp b off a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=28 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
.ends

.subckt bench_tg_small a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xp b off a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
.ends

* SC stage sampling switch, sized as sc_integrator draws it
.subckt bench_tg_sample a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xp b off a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
.ends

* 125 kOhm as ten 12.5 kOhm units
.subckt bench_r125k a b vss
xr1 a n1 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr2 n1 n2 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr3 n2 n3 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr4 n3 n4 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr5 n4 n5 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr6 n5 n6 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr7 n6 n7 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr8 n7 n8 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr9 n8 n9 vss sky130_fd_pr__res_high_po W=1 L=37.31
xr10 n9 b vss sky130_fd_pr__res_high_po W=1 L=37.31
.ends

* One side of the integrator network as ct_integrator draws it, with the dummy switch closed, the R-DAC leg on VTP or
* VTN (the zero state), S_pre open, C_g in its phi2 state and the same wire loads
.subckt bench_side in sum out vt vref_a vref_b vt_other x2 vcm on off vdd vss
xrin in in_r vss bench_r125k
xsin in_r sum on off vdd vss bench_tg
xleg_t leg vt on off vdd vss bench_tg
xleg_a leg vref_a off on vdd vss bench_tg
xleg_b leg vref_b off on vdd vss bench_tg
xleg_o leg vt_other off on vdd vss bench_tg
xrdac leg sum vss bench_r125k
xrpre out pre vss bench_r125k
xspre pre sum off on vdd vss bench_tg
xcint sum out sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
xcg gt gb sky130_fd_pr__cap_mim_m3_1 W=2.158 L=2.158 MF=1
xgb_x2 gb x2 off on vdd vss bench_tg_small
xgb_cm gb vcm on off vdd vss bench_tg_small
xgb_hold gb vcm off on vdd vss bench_tg_small
xgt_cm gt vcm off on vdd vss bench_tg_small
xgt_sum gt sum on off vdd vss bench_tg_small
csum sum vss 10f
cout out vss 20f
cplate out vss 26f
cleg leg vss 10f
cgb gb vss 0.2f
.ends

xsidep inp sump outn vtp vrefn vrefp vtn x2p vcm on off vdd 0 bench_side
xsiden inn sumn outp vtn vrefp vrefn vtp x2n vcm on off vdd 0 bench_side

* SC stage input: sampling switch and Cs (0.36 pF), both plates on VCM-held nodes in phi2
.subckt bench_sample y sample sampleb vcm vdd vss
xsw y cs_top sample sampleb vdd vss bench_tg_sample
xcs cs_top cs_bottom sky130_fd_pr__cap_mim_m3_1 W=13.27 L=13.27 MF=1
cbottom cs_bottom vss 6f
xbp cs_bottom sample vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xvg cs_top sampleb vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xvgb cs_bottom sampleb vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
.ends

xsamplep outp sample sampleb vcm vdd 0 bench_sample
xsamplen outn sample sampleb vcm vdd 0 bench_sample

.control
set num_threads=1

* The DM loop has no DC path, so under mismatch the outputs would rail. A fixed count of bisection steps on the
* differential input holds y1 at zero, as the modulator loop does, before any AC run. The search state lives in
* the const plot because every op makes a plot of its own.
setplot const
let low = -0.05
let high = 0.05
let middle = 0
let step = 0
while step < 50
  let middle = (low + high) / 2
  alter vinp dc = 0.9 + middle / 2
  alter vinn dc = 0.9 - middle / 2
  op
  let y1 = v(outp) - v(outn)
  let vsup = v(vdd)
  set balance = $&y1
  set supply = $&vsup
  destroy $curplot
  setplot const
  if $balance > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = middle * 1000
set input_offset = $&offset
if abs($balance) > 0.01
  echo "Error: the DC point did not balance, y1 = $balance V"
end

* four runs for each state (DM voltage, DM current, CM voltage and CM current injection)
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 40 1 10g
set run1 = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 40 1 10g
set run2 = $curplot
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobec[acmag] = 1
ac dec 40 1 10g
set run3 = $curplot
alter @vprobec[acmag] = 0
alter @iprobec[acmag] = 1
ac dec 40 1 10g
set run4 = $curplot
alter @iprobec[acmag] = 0

* phi2 state, where the sampling switch opens and only its parasitics stay on the outputs
alter vsample dc = 0
alter vsampleb dc = $supply
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 40 1 10g
set run5 = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 40 1 10g
set run6 = $curplot
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobec[acmag] = 1
ac dec 40 1 10g
set run7 = $curplot
alter @vprobec[acmag] = 0
alter @iprobec[acmag] = 1
ac dec 40 1 10g
set run8 = $curplot

* Tian's return ratio T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(driver) / v(network) and Ti = i(into driver) / i(into network)
let tv1 = -({$run1}.v(aop) - {$run1}.v(aon)) / ({$run1}.v(outp) - {$run1}.v(outn))
let ix1 = ({$run2}.i(vprobep) - {$run2}.i(vproben)) / 2
let ti1 = ix1 / (1 - ix1)
let tdm1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tvc1 = -{$run3}.v(cmo) / {$run3}.v(cmi)
let ixc1 = {$run4}.i(vprobec)
let tic1 = ixc1 / (1 - ixc1)
let tcm1 = (tvc1 * tic1 - 1) / (tvc1 + tic1 + 2)
let tv2 = -({$run5}.v(aop) - {$run5}.v(aon)) / ({$run5}.v(outp) - {$run5}.v(outn))
let ix2 = ({$run6}.i(vprobep) - {$run6}.i(vproben)) / 2
let ti2 = ix2 / (1 - ix2)
let tdm2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let tvc2 = -{$run7}.v(cmo) / {$run7}.v(cmi)
let ixc2 = {$run8}.i(vprobec)
let tic2 = ixc2 / (1 - ixc2)
let tcm2 = (tvc2 * tic2 - 1) / (tvc2 + tic2 + 2)

* amplifier gain with its load, from the voltage-injection run (VOP rises when VIP < VIN)
let adm = ({$run1}.v(aop) - {$run1}.v(aon)) / ({$run1}.v(sump) - {$run1}.v(sumn))

* The DM loop gain rises from zero at DC (C_int is the only feedback), so its crossover is the first fall above 1 MHz.
* The phase is taken from the real and imaginary parts at the crossover and placed in (-360, 0], which avoids the
* 360 degree slips of an unwrapped phase through the CM loop's sense doublet.
let dm1_db = db(tdm1)
let dm2_db = db(tdm2)
let cm1_db = db(tcm1)
let cm2_db = db(tcm2)
let dm1_re = real(tdm1)
let dm1_im = imag(tdm1)
let dm2_re = real(tdm2)
let dm2_im = imag(tdm2)
let cm1_re = real(tcm1)
let cm1_im = imag(tcm1)
let cm2_re = real(tcm2)
let cm2_im = imag(tcm2)
let adm_db = db(adm)
meas ac f_dm1 when dm1_db=0 fall=1 from=1e6 to=2e9
meas ac re_dm1 find dm1_re at=f_dm1
meas ac im_dm1 find dm1_im at=f_dm1
meas ac f_dm2 when dm2_db=0 fall=1 from=1e6 to=2e9
meas ac re_dm2 find dm2_re at=f_dm2
meas ac im_dm2 find dm2_im at=f_dm2
meas ac f_cm1 when cm1_db=0 fall=1 from=1e3 to=2e9
meas ac re_cm1 find cm1_re at=f_cm1
meas ac im_cm1 find cm1_im at=f_cm1
meas ac f_cm2 when cm2_db=0 fall=1 from=1e3 to=2e9
meas ac re_cm2 find cm2_re at=f_cm2
meas ac im_cm2 find cm2_im at=f_cm2
meas ac gain_lf find adm_db at=10

let ph_dm1 = 180 / pi * ph(re_dm1 + j(im_dm1))
let ph_dm2 = 180 / pi * ph(re_dm2 + j(im_dm2))
let ph_cm1 = 180 / pi * ph(re_cm1 + j(im_cm1))
let ph_cm2 = 180 / pi * ph(re_cm2 + j(im_cm2))
if ph_dm1 > 0
  let ph_dm1 = ph_dm1 - 360
end
if ph_dm2 > 0
  let ph_dm2 = ph_dm2 - 360
end
if ph_cm1 > 0
  let ph_cm1 = ph_cm1 - 360
end
if ph_cm2 > 0
  let ph_cm2 = ph_cm2 - 360
end
let pm_dm1 = 180 + ph_dm1
let pm_dm2 = 180 + ph_dm2
let pm_cm1 = 180 + ph_cm1
let pm_cm2 = 180 + ph_cm2
let pm_dm = pm_dm1
if pm_dm2 < pm_dm1
  let pm_dm = pm_dm2
end
let pm_cm = pm_cm1
if pm_cm2 < pm_cm1
  let pm_cm = pm_cm2
end
let ugf1 = f_dm1 / 1e6
let ugf2 = f_dm2 / 1e6
let ugfc1 = f_cm1 / 1e6
let ugfc2 = f_cm2 / 1e6

echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "pm_dm_phi1_deg = $&pm_dm1"
echo "pm_dm_phi2_deg = $&pm_dm2"
echo "pm_cm_phi1_deg = $&pm_cm1"
echo "pm_cm_phi2_deg = $&pm_cm2"
echo "gain_db = $&gain_lf"
echo "ugf_mhz = $&ugf1"
echo "ugf_phi2_mhz = $&ugf2"
echo "ugf_cm_mhz = $&ugfc1"
echo "ugf_cm_phi2_mhz = $&ugfc2"
echo "balance_input_mv = $input_offset"
.endc
.end
