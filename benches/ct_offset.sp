CT integrator: input offset of its OTA, in the hold state of the sequencer, loaded by the SC stage

* supply, bias and references, with their source impedance
* The supply ramps up in 200 ns and the run starts from zero without an operating point, because the SC stage's
* floating CMFB node leaves the DC solution ill-posed and ngspice would fall back to a transient of its own.
vdd vdd 0 pwl(0 0 200n {vdd})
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
rinp inp_source inp 100
vinn inn_source 0 0.9
rinn inn_source inn 100

* sequencer levels in the hold, through a logic cell's output resistance
von on_source 0 {vdd}
ron on_source on 1k
voff off_source 0 0
roff off_source off 1k

* clock phases held in phi1
vphase phase_source 0 {vdd}
rphase phase_source phase 50
vphaseb phaseb_source 0 0
rphaseb phaseb_source phaseb 50

* S_pre closes R_pre around the OTA and the legs sit on VTP and VTN, so the loop has a DC gain of 2 for the offset
xct vdd 0 ibias ib_sc inp inn vcm vrefp vrefn vtp vtn y1p y1n x2p x2n phase phaseb phaseb phase
+ off on off on off off off y1p y1n cm cm ct_integrator

* next stage in its hold (pass-through), as the top level connects it
xsc vdd 0 ib_sc y1p y1n x2p x2n vcm vrefp vrefn phase phaseb phase phaseb phaseb phase phaseb phase off
+ off on off on on on off sc_integrator

* top-level wire loads
cw_y1p y1p 0 25f
cw_y1n y1n 0 25f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f
cw_ib ib_sc 0 30f

.save v(y1p) v(y1n) v(xct.sump) v(xct.sumn)

.control
set num_threads=1
tran 1n 6u 0 20n uic

* The offset is read at the OTA's own inputs (VIP on the N sum node), so the resistor mismatch of the network
* does not enter it. The hold loop settles with R_pre C_int, so the last microsecond shows whether it has.
let vid = 1000 * (v(xct.sumn) - v(xct.sump))
let y1_diff = 1000 * (v(y1p) - v(y1n))
let y1_mid = (v(y1p) + v(y1n)) / 2
foreach name offset offset_early y1 y1_cm
  let $name = -1e3
end
meas tran offset find vid at=6u
meas tran offset_early find vid at=5u
meas tran y1 find y1_diff at=6u
meas tran y1_cm find y1_mid at=6u

let error = 0
if offset < -999 | offset_early < -999 | y1 < -999 | y1_cm < -999
  let error = 1
end
if abs(y1_cm - 0.9) > 0.1
  let error = 1
end
if abs(y1) > 200
  let error = 1
end
let drift = abs(offset - offset_early)
if drift > 0.005
  let error = 1
end
if error > 0
  echo "Error: the hold state did not settle, y1 = $&y1 mV, common mode $&y1_cm V, offset drift $&drift mV in the last us"
else
  echo "offset_mv = $&offset"
  echo "y1_mv = $&y1"
  echo "offset_drift_mv = $&drift"
end
.endc
.end
