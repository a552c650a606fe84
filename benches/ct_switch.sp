CT integrator switch resistance: input, R-DAC leg and S_pre switches at the voltages that each one passes

* supply, bias, common mode and the sources that the switches pass, each with its source impedance
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 100p
vrefp vrefp_source 0 1.4
rrefp vrefp_source vrefp 10
crefp vrefp 0 100p
vrefn vrefn_source 0 0.4
rrefn vrefn_source vrefn 10
crefn vrefn 0 100p
vtp vtp_source 0 0.9
rtp vtp_source vtp 10
ctp vtp 0 100p
vtn vtn_source 0 0.9
rtn vtn_source vtn 10
ctn vtn 0 100p
vinp inp_source 0 0.9
rinp inp_source inp 100
vinn inn_source 0 0.9
rinn inn_source inn 100

* the SC stage keeps references of its own, so that the pin currents above are the CT cell's alone
vrefp_sc refp_sc_source 0 1.4
rrefp_sc refp_sc_source refp_sc 10
vrefn_sc refn_sc_source 0 0.4
rrefn_sc refn_sc_source refn_sc 10

* sequencer levels, each through a logic cell's output resistance
vbit bit_source 0 {vdd}
rbit bit_source bit 1k
vbitb bitb_source 0 0
rbitb bitb_source bitb 1k
vdacon dacon_source 0 {vdd}
rdacon dacon_source dacon 1k
vt_swap t_swap_source 0 0
rt_swap t_swap_source t_swap 1k
von on_source 0 {vdd}
ron on_source on 1k
voff off_source 0 0
roff off_source off 1k

* clock phases held in phi1
vphase phase_source 0 {vdd}
rphase phase_source phase 50
vphaseb phaseb_source 0 0
rphaseb phaseb_source phaseb 50

* S_pre stays closed in every state, so the OTA holds both sum nodes at its own input level through R_pre
xct vdd 0 ibias ib_sc inp inn vcm vrefp vrefn vtp vtn y1p y1n x2p x2n phase phaseb phaseb phase
+ bit bitb dacon on on t_swap off y1p y1n cm cm ct_integrator

* next stage in its hold (pass-through), as the top level connects it
xsc vdd 0 ib_sc y1p y1n x2p x2n vcm refp_sc refn_sc phase phaseb phase phaseb phaseb phase phaseb phase off
+ off on off on on on off sc_integrator

* top-level wire loads
cw_y1p y1p 0 25f
cw_y1n y1n 0 25f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f
cw_ib ib_sc 0 30f

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
destroy $curplot
setplot const
let worst_pct = 0
let worst_ohm = 0
let input_ohm = 0
let leg_ohm = 0
let pre_ohm = 0
let r_min = 1e9
let bad = 0

* One row per leg state. State 1 puts legp on VREFN and legn on VREFP (bit 1), state 0 the reverse, state 2 puts
* legp on VTP and legn on VTN, state 3 the reverse. The rows hold the run-mode references, the RC test's reduced
* reference (V_RT = 117 mV), the hold at VCM and the precharge at V_TEST = 0.5 V, each with its high and low source.
compose row_state values 1 0 1 0 2 2 3
compose row_high values 1.4 1.4 0.9585 0.9585 0.9 1.15 1.15
compose row_low values 0.4 0.4 0.8415 0.8415 0.9 0.65 0.65

let row = 0
while row < 7
  let state = row_state[row]
  let high = row_high[row]
  let low = row_low[row]
  if state < 2
    alter vrefp dc = high
    alter vrefn dc = low
    alter vtp dc = 0.9
    alter vtn dc = 0.9
    alter vdacon dc = $supply
    alter vt_swap dc = 0
    if state = 1
      alter vbit dc = $supply
      alter vbitb dc = 0
      set source_p = vrefn
      set source_n = vrefp
      let leg_p = low
    else
      alter vbit dc = 0
      alter vbitb dc = $supply
      set source_p = vrefp
      set source_n = vrefn
      let leg_p = high
    end
  else
    alter vrefp dc = 1.4
    alter vrefn dc = 0.4
    alter vtp dc = high
    alter vtn dc = low
    alter vdacon dc = 0
    if state = 3
      alter vt_swap dc = $supply
      set source_p = vtn
      set source_n = vtp
      let leg_p = low
    else
      alter vt_swap dc = 0
      set source_p = vtp
      set source_n = vtn
      let leg_p = high
    end
  end

  * the inputs cancel the leg currents, so y1 stays near zero and every switch sits at the virtual ground's level
  let in_p = 1.8 - leg_p
  let in_n = 1.8 - (high + low - leg_p)
  alter vinp dc = in_p
  alter vinn dc = in_n
  op
  let y1_dc = v(y1p) - v(y1n)
  let sum_dc = v(xct.sump)
  let leg_dc = v(xct.legp)
  set y1_dc = $&y1_dc
  set sum_dc = $&sum_dc
  set leg_dc = $&leg_dc

  * DC current and drop of every switch, for the chord resistance where a current flows
  let dc_in_p = -i(vinp)
  let dc_in_n = -i(vinn)
  let dc_leg_p = -i({$source_p})
  let dc_leg_n = -i({$source_n})
  let dc_pre_p = dc_in_p + dc_leg_p
  let dc_pre_n = dc_in_n + dc_leg_n
  let drop_in_p = v(xct.inp_r) - v(xct.sump)
  let drop_in_n = v(xct.inn_r) - v(xct.sumn)
  let drop_pre_p = v(xct.sump) - v(xct.prep)
  let drop_pre_n = v(xct.sumn) - v(xct.pren)
  let drop_leg_p = v({$source_p}) - v(xct.legp)
  let drop_leg_n = v({$source_n}) - v(xct.legn)
  set dc_in_p = $&dc_in_p
  set drop_in_p = $&drop_in_p
  set dc_in_n = $&dc_in_n
  set drop_in_n = $&drop_in_n
  set dc_leg_p = $&dc_leg_p
  set drop_leg_p = $&drop_leg_p
  set dc_leg_n = $&dc_leg_n
  set drop_leg_n = $&drop_leg_n
  set dc_pre_p = $&dc_pre_p
  set drop_pre_p = $&drop_pre_p
  set dc_pre_n = $&dc_pre_n
  set drop_pre_n = $&drop_pre_n
  destroy $curplot
  setplot const
  if abs($y1_dc) > 0.1
    let bad = bad + 1
  end

  * First run: an input current through R_in and the input switch into the virtual ground, which leaves through
  * S_pre and R_pre. The pin currents give S_pre's share by KCL at the sum node.
  alter @vinp[acmag] = 1
  alter @vinn[acmag] = -1
  ac lin 1 1 1
  set run1 = $curplot
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  * Second run: the leg sources alone, through the leg switch and R_dac into the virtual ground
  alter @{$source_p}[acmag] = 1
  alter @{$source_n}[acmag] = -1
  ac lin 1 1 1
  set run2 = $curplot
  alter @{$source_p}[acmag] = 0
  alter @{$source_n}[acmag] = 0
  let i_leg_p = -{$run2}.i({$source_p})
  let i_leg_n = -{$run2}.i({$source_n})
  let s_leg_p = real(({$run2}.v({$source_p}) - {$run2}.v(xct.legp)) / i_leg_p)
  let s_leg_n = real(({$run2}.v({$source_n}) - {$run2}.v(xct.legn)) / i_leg_n)
  let r_dac_p = real(({$run2}.v(xct.legp) - {$run2}.v(xct.sump)) / i_leg_p)
  let r_dac_n = real(({$run2}.v(xct.legn) - {$run2}.v(xct.sumn)) / i_leg_n)
  let i_in_p = -{$run1}.i(vinp)
  let i_in_n = -{$run1}.i(vinn)
  let i_pre_p = i_in_p - {$run1}.i({$source_p})
  let i_pre_n = i_in_n - {$run1}.i({$source_n})
  let r_in_p = real(({$run1}.v(inp) - {$run1}.v(xct.inp_r)) / i_in_p)
  let r_in_n = real(({$run1}.v(inn) - {$run1}.v(xct.inn_r)) / i_in_n)
  let s_in_p = real(({$run1}.v(xct.inp_r) - {$run1}.v(xct.sump)) / i_in_p)
  let s_in_n = real(({$run1}.v(xct.inn_r) - {$run1}.v(xct.sumn)) / i_in_n)
  let s_pre_p = real(({$run1}.v(xct.sump) - {$run1}.v(xct.prep)) / i_pre_p)
  let s_pre_n = real(({$run1}.v(xct.sumn) - {$run1}.v(xct.pren)) / i_pre_n)
  let r_pre_p = real(({$run1}.v(xct.prep) - {$run1}.v(y1n)) / i_pre_p)
  let r_pre_n = real(({$run1}.v(xct.pren) - {$run1}.v(y1p)) / i_pre_n)
  * nearly all of the input current must leave through R_pre, else the sum node is no virtual ground
  let share = real(i_pre_p / i_in_p)

  * The AC run moves the whole branch by 1 V, so a switch that carries a DC current also shows how its resistance
  * changes with its voltage. Where more than 0.2 uA flows, the chord resistance of the DC drop is taken instead.
  if abs($dc_in_p) gt 0.2e-6
    let s_in_p = $drop_in_p / $dc_in_p
  end
  if abs($dc_in_n) gt 0.2e-6
    let s_in_n = $drop_in_n / $dc_in_n
  end
  if abs($dc_leg_p) gt 0.2e-6
    let s_leg_p = $drop_leg_p / $dc_leg_p
  end
  if abs($dc_leg_n) gt 0.2e-6
    let s_leg_n = $drop_leg_n / $dc_leg_n
  end
  if abs($dc_pre_p) gt 0.2e-6
    let s_pre_p = $drop_pre_p / $dc_pre_p
  end
  if abs($dc_pre_n) gt 0.2e-6
    let s_pre_n = $drop_pre_n / $dc_pre_n
  end

  * each switch against the resistor of its own branch
  compose switches values $&s_in_p $&s_in_n $&s_pre_p $&s_pre_n $&s_leg_p $&s_leg_n
  compose resistors values $&r_in_p $&r_in_n $&r_pre_p $&r_pre_n $&r_dac_p $&r_dac_n
  let row_bad = (vecmin(switches) le 0) + (vecmin(resistors) lt 50e3) + (abs(share - 1) gt 0.05)
  let row_pct = vecmax(100 * switches / resistors)
  let row_ohm = vecmax(switches)
  compose pair values $&s_in_p $&s_in_n
  let row_input = vecmax(pair)
  compose pair values $&s_pre_p $&s_pre_n
  let row_pre = vecmax(pair)
  compose pair values $&s_leg_p $&s_leg_n
  let row_leg = vecmax(pair)
  let row_r = vecmin(resistors)
  set row_bad = $&row_bad
  set row_pct = $&row_pct
  set row_ohm = $&row_ohm
  set row_input = $&row_input
  set row_pre = $&row_pre
  set row_leg = $&row_leg
  set row_r = $&row_r
  set s_in_p = $&s_in_p
  set s_in_n = $&s_in_n
  set s_pre_p = $&s_pre_p
  set s_pre_n = $&s_pre_n
  set s_leg_p = $&s_leg_p
  set s_leg_n = $&s_leg_n
  destroy all
  setplot const

  let bad = bad + $row_bad
  if $row_pct > worst_pct
    let worst_pct = $row_pct
  end
  if $row_ohm > worst_ohm
    let worst_ohm = $row_ohm
  end
  if $row_input > input_ohm
    let input_ohm = $row_input
  end
  if $row_pre > pre_ohm
    let pre_ohm = $row_pre
  end
  if $row_leg > leg_ohm
    let leg_ohm = $row_leg
  end
  if $row_r < r_min
    let r_min = $row_r
  end
  echo "state $&state at $&high and $&low V: y1 $y1_dc V, sum node $sum_dc V, legp $leg_dc V, input $s_in_p $s_in_n, S_pre $s_pre_p $s_pre_n, legs $s_leg_p $s_leg_n Ohm"
  let row = row + 1
end

if bad > 0
  echo "Error: $&bad checks failed (y1 off zero, no virtual ground, or a resistance out of range)"
else
  let r_kohm = r_min / 1e3
  echo "switch_pct_r = $&worst_pct"
  echo "switch_ohm = $&worst_ohm"
  echo "input_switch_ohm = $&input_ohm"
  echo "leg_switch_ohm = $&leg_ohm"
  echo "pre_switch_ohm = $&pre_ohm"
  echo "r_min_kohm = $&r_kohm"
end
.endc
.end
