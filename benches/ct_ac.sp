CT integrator differential and common-mode loop gain, loops broken at the cell's own pins, SC stage load in both phases

* supply, bias and references, with their source impedance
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

* With the bit at 1 the legs sit on VREFN (P side) and VREFP (N side), so the input starts at full scale to balance them
vinp inp_source 0 1.4
rinp inp_source inp 100
vinn inn_source 0 0.4
rinn inn_source inn 100

* control levels of run mode, through a logic cell's output resistance
von on_source 0 {vdd}
ron on_source on 1k
voff off_source 0 0
roff off_source off 1k

* clock phases, held in the phi1 state first
vphase phase_source 0 {vdd}
rphase phase_source phase 50
vphaseb phaseb_source 0 0
rphaseb phaseb_source phaseb 50

* DUT: OUTP and OUTN are the network side of the DM probes, OTA_OUTP and OTA_OUTN the amplifier side
xct vdd 0 ibias ib_sc inp inn vcm vrefp vrefn vtp vtn outp outn x2p x2n phase phaseb phaseb phase
+ on off on off on off on aop aon cmo cmi ct_integrator

* next stage, as the top level connects it
xsc vdd 0 ib_sc outp outn x2p x2n vcm vrefp vrefn phase phaseb phase phaseb phaseb phase phaseb phase off
+ on off on off on on off sc_integrator

* top-level wire loads on y1, x2 and the SC bias line
cw_y1p outp 0 25f
cw_y1n outn 0 25f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f
cw_ib ib_sc 0 30f

* differential probes: the voltage sources break the loop, the current sources inject on the network side
vprobep outp aop dc 0 ac 0
iprobep 0 outp dc 0 ac 0
vproben outn aon dc 0 ac 0
iproben 0 outn dc 0 ac 0

* common-mode probe between CM_OUT and CM_IN
vprobec cmi cmo dc 0 ac 0
iprobec 0 cmi dc 0 ac 0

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
while step < 36
  let middle = (low + high) / 2
  alter vinp dc = 1.4 + middle / 2
  alter vinn dc = 0.4 - middle / 2
  op
  let y1 = v(outp) - v(outn)
  let vid = 1000 * (v(xct.sumn) - v(xct.sump))
  let vsup = v(vdd)
  set ota_offset = $&vid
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

* phi2 state: the sampling switches open, so only their parasitics stay on y1, and C_g joins the sum nodes
alter vphase dc = 0
alter vphaseb dc = $supply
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

* amplifier gain with its load in each state, from the voltage-injection runs (VOP rises when VIP < VIN)
let adm1 = ({$run1}.v(aop) - {$run1}.v(aon)) / ({$run1}.v(xct.sump) - {$run1}.v(xct.sumn))
let adm2 = ({$run5}.v(aop) - {$run5}.v(aon)) / ({$run5}.v(xct.sump) - {$run5}.v(xct.sumn))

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
let adm1_db = db(adm1)
let adm2_db = db(adm2)
* Every measure starts at -1, so one that fails is caught below instead of keeping an old value
foreach name f_dm1 f_dm2 f_cm1 f_cm2 f_ota1 f_ota2 gain1 gain2
  let $name = -1
end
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
meas ac gain1 find adm1_db at=10
meas ac gain2 find adm2_db at=10
meas ac f_ota1 when adm1_db=0 fall=1 from=1e5 to=5e9
meas ac f_ota2 when adm2_db=0 fall=1 from=1e5 to=5e9

let missing = 0
foreach name f_dm1 f_dm2 f_cm1 f_cm2 f_ota1 f_ota2 gain1 gain2
  let missing = missing + ($name lt 0)
end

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
let ota_gain = gain1
if gain2 < gain1
  let ota_gain = gain2
end
let ota_ugf = f_ota1 / 1e6
if f_ota2 < f_ota1
  let ota_ugf = f_ota2 / 1e6
end
let ugf1 = f_dm1 / 1e6
let ugf2 = f_dm2 / 1e6
let ugfc1 = f_cm1 / 1e6
let ugfc2 = f_cm2 / 1e6

if missing > 0
  echo "Error: $&missing measures found no crossing"
end
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "pm_dm_phi1_deg = $&pm_dm1"
echo "pm_dm_phi2_deg = $&pm_dm2"
echo "pm_cm_phi1_deg = $&pm_cm1"
echo "pm_cm_phi2_deg = $&pm_cm2"
echo "ota_gain_db = $&ota_gain"
echo "ota_ugf_mhz = $&ota_ugf"
echo "loop_ugf_mhz = $&ugf1"
echo "loop_ugf_phi2_mhz = $&ugf2"
echo "ugf_cm_mhz = $&ugfc1"
echo "ugf_cm_phi2_mhz = $&ugfc2"
echo "balance_input_mv = $input_offset"
echo "ota_offset_mv = $ota_offset"
.endc
.end
