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

* input from a 100 Ohm driver, set by the balance search
vinp inp_source 0 0.9
rinp inp_source inp 100
vinn inn_source 0 0.9
rinn inn_source inn 100

* control levels of run mode, each from its own driver of about 1 kOhm, so no two pins share a node
.subckt level out value=0
vlevel source 0 {value}
rlevel source out 1k
.ends
xbit bit level value={vdd}
xbitb bitb level value=0
xprer prer level value=0
xin_en in_en level value={vdd}
xt_swap t_swap level value=0
xres_en res_en level value={vdd}
xclkr clkr level value=0
xcdac_en cdac_en level value={vdd}
xpass pass level value=0
xtrim0 trim0 level value={vdd}
xtrim1 trim1 level value={vdd}
xtrim2 trim2 level value=0
vdacon dacon_source 0 {vdd}
rdacon dacon_source dacon 1k

* clock phases, each from its own driver, held in the phi1 state first
vphi1 phi1_source 0 {vdd}
rphi1 phi1_source phi1 200
vphi1b phi1b_source 0 0
rphi1b phi1b_source phi1b 200
vphi1e phi1e_source 0 {vdd}
rphi1e phi1e_source phi1e 200
vphi1eb phi1eb_source 0 0
rphi1eb phi1eb_source phi1eb 200
vphi2 phi2_source 0 0
rphi2 phi2_source phi2 200
vphi2b phi2b_source 0 {vdd}
rphi2b phi2b_source phi2b 200
vphi2e phi2e_source 0 0
rphi2e phi2e_source phi2e 200
vphi2eb phi2eb_source 0 {vdd}
rphi2eb phi2eb_source phi2eb 200

* DUT: OUTP and OUTN are the network side of the DM probes, OTA_OUTP and OTA_OUTN the amplifier side
xct vdd 0 ibias ib_sc inp inn vcm vrefp vrefn vtp vtn outp outn x2p x2n phi1 phi1b phi2 phi2b
+ bit bitb dacon prer in_en t_swap res_en aop aon cmo cmi ct_integrator

* next stage, as the top level connects it. Its netlists are part of this bench, so that a configuration that
* lists only the drawn core still loads it; where the SC cells are listed, signoff supplies them instead.
.include $ROOT/build/netlist/sc_ota.spice
.include $ROOT/build/netlist/sc_integrator.spice
xsc vdd 0 ib_sc outp outn x2p x2n vcm vrefp vrefn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkr
+ bit bitb cdac_en pass trim0 trim1 trim2 sc_integrator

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

* KLU gives the same figures as the default solver in about half the time
.options klu
.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
destroy $curplot
setplot const
set pm_dm_worst = 360
set pm_cm_worst = 360
set gain_worst = 1000
set ugf_worst = 1e6
set missing = 0

* Two leg states: on the references with the bit at 1 (run mode, where VREFN feeds the P side) and on VTP and VTN
* (the hold and the impulse test's observation). Each is balanced at DC and then run in both clock-phase states.
foreach legs 1 0
  if $legs = 1
    set state = refs
    alter vdacon dc = $supply
    set centre = 0.5
  else
    set state = zero
    alter vdacon dc = 0
    set centre = 0
  end
  foreach name phi1 phi1e phi2b phi2eb
    alter v$name dc = $supply
  end
  foreach name phi1b phi1eb phi2 phi2e
    alter v$name dc = 0
  end

  * The DM loop has no DC path, so under mismatch the outputs would rail. A fixed count of bisection steps on the
  * differential input holds y1 at zero, as the modulator loop does, before any AC run. The search state lives in
  * the const plot because every op makes a plot of its own.
  let low = $centre - 0.025
  let high = $centre + 0.025
  let middle = $centre
  let step = 0
  while step < 36
    let middle = (low + high) / 2
    alter vinp dc = 0.9 + middle
    alter vinn dc = 0.9 - middle
    op
    let y1 = v(outp) - v(outn)
    let vid = 1000 * (v(xct.sumn) - v(xct.sump))
    set balance = $&y1
    set ota_offset_{$state} = $&vid
    destroy $curplot
    setplot const
    if $balance > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset = 2000 * (middle - $centre)
  set balance_input_{$state} = $&offset
  if abs($balance) > 0.01
    echo "Error: the DC point did not balance with the legs in state $state, y1 = $balance V"
  end

  * phi1 state samples y1 onto Cs; in the phi2 state the sampling switches open and C_g joins the sum nodes
  foreach phase 1 2
    if $phase = 2
      foreach name phi1 phi1e phi2b phi2eb
        alter v$name dc = 0
      end
      foreach name phi1b phi1eb phi2 phi2e
        alter v$name dc = $supply
      end
    end

    * four runs: DM voltage, DM current, CM voltage and CM current injection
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

    * Tian's return ratio T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(driver) / v(network) and
    * Ti = i(into driver) / i(into network)
    let tv = -({$run1}.v(aop) - {$run1}.v(aon)) / ({$run1}.v(outp) - {$run1}.v(outn))
    let ix = ({$run2}.i(vprobep) - {$run2}.i(vproben)) / 2
    let ti = ix / (1 - ix)
    let tdm = (tv * ti - 1) / (tv + ti + 2)
    let tvc = -{$run3}.v(cmo) / {$run3}.v(cmi)
    let ixc = {$run4}.i(vprobec)
    let tic = ixc / (1 - ixc)
    let tcm = (tvc * tic - 1) / (tvc + tic + 2)

    * amplifier gain with its load, from the voltage-injection run (VOP rises when VIP < VIN)
    let adm = ({$run1}.v(aop) - {$run1}.v(aon)) / ({$run1}.v(xct.sump) - {$run1}.v(xct.sumn))

    * The DM loop gain rises from zero at DC (C_int is the only feedback), so its crossover is the first fall
    * above 1 MHz. The phase is taken from the real and imaginary parts at the crossover and placed in
    * (-360, 0], which avoids the 360 degree slips of an unwrapped phase through the CM loop's sense doublet.
    * Every measure starts at -1, so one that fails is caught instead of keeping an old value.
    let dm_db = db(tdm)
    let cm_db = db(tcm)
    let dm_re = real(tdm)
    let dm_im = imag(tdm)
    let cm_re = real(tcm)
    let cm_im = imag(tcm)
    let adm_db = db(adm)
    foreach name f_dm f_cm f_ota gain
      let $name = -1
    end
    meas ac f_dm when dm_db=0 fall=1 from=1e6 to=2e9
    meas ac f_cm when cm_db=0 fall=1 from=1e3 to=2e9
    meas ac f_ota when adm_db=0 fall=1 from=1e5 to=5e9
    meas ac gain find adm_db at=10
    foreach name f_dm f_cm f_ota gain
      if $name lt 0
        set missing = 1
      end
    end
    if $missing = 0
      meas ac re_dm find dm_re at=f_dm
      meas ac im_dm find dm_im at=f_dm
      meas ac re_cm find cm_re at=f_cm
      meas ac im_cm find cm_im at=f_cm
      let ph_dm = 180 / pi * ph(re_dm + j(im_dm))
      let ph_cm = 180 / pi * ph(re_cm + j(im_cm))
      if ph_dm > 0
        let ph_dm = ph_dm - 360
      end
      if ph_cm > 0
        let ph_cm = ph_cm - 360
      end
      let pm_dm = 180 + ph_dm
      let pm_cm = 180 + ph_cm
      let loop_ugf = f_dm / 1e6
      let cm_ugf = f_cm / 1e6
      let ota_ugf = f_ota / 1e6
      set pm_dm_{$state}_phi{$phase} = $&pm_dm
      set pm_cm_{$state}_phi{$phase} = $&pm_cm
      set loop_ugf_{$state}_phi{$phase} = $&loop_ugf
      set cm_ugf_{$state}_phi{$phase} = $&cm_ugf
      if pm_dm < $pm_dm_worst
        set pm_dm_worst = $&pm_dm
      end
      if pm_cm < $pm_cm_worst
        set pm_cm_worst = $&pm_cm
      end
      if gain < $gain_worst
        set gain_worst = $&gain
      end
      if ota_ugf < $ugf_worst
        set ugf_worst = $&ota_ugf
      end
    end
    destroy all
    setplot const
  end
end

if $missing > 0
  echo "Error: a loop or amplifier crossover was not found"
else
  echo "pm_dm_deg = $pm_dm_worst"
  echo "pm_cm_deg = $pm_cm_worst"
  echo "ota_gain_db = $gain_worst"
  echo "ota_ugf_mhz = $ugf_worst"
  echo "pm_dm_refs_phi1_deg = $pm_dm_refs_phi1"
  echo "pm_cm_refs_phi1_deg = $pm_cm_refs_phi1"
  echo "loop_ugf_refs_phi1_mhz = $loop_ugf_refs_phi1"
  echo "cm_ugf_refs_phi1_mhz = $cm_ugf_refs_phi1"
  echo "pm_dm_refs_phi2_deg = $pm_dm_refs_phi2"
  echo "pm_cm_refs_phi2_deg = $pm_cm_refs_phi2"
  echo "loop_ugf_refs_phi2_mhz = $loop_ugf_refs_phi2"
  echo "cm_ugf_refs_phi2_mhz = $cm_ugf_refs_phi2"
  echo "balance_input_refs_mv = $balance_input_refs"
  echo "ota_offset_refs_mv = $ota_offset_refs"
  echo "pm_dm_zero_phi1_deg = $pm_dm_zero_phi1"
  echo "pm_cm_zero_phi1_deg = $pm_cm_zero_phi1"
  echo "loop_ugf_zero_phi1_mhz = $loop_ugf_zero_phi1"
  echo "cm_ugf_zero_phi1_mhz = $cm_ugf_zero_phi1"
  echo "pm_dm_zero_phi2_deg = $pm_dm_zero_phi2"
  echo "pm_cm_zero_phi2_deg = $pm_cm_zero_phi2"
  echo "loop_ugf_zero_phi2_mhz = $loop_ugf_zero_phi2"
  echo "cm_ugf_zero_phi2_mhz = $cm_ugf_zero_phi2"
  echo "balance_input_zero_mv = $balance_input_zero"
  echo "ota_offset_zero_mv = $ota_offset_zero"
end
.endc
.end
