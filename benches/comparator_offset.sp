Comparator offset: input at which the decision flips, found by bisection on x2 at 0.9 V common mode

vdd vdd 0 {vdd}
vdd_aux vdd_aux 0 {vdd}
vss vss 0 0

* Comparator and retiming clocks, with the clock generator's edges, through its output resistance
vclkc clkc_source 0 pulse(0 {vdd} 2n 150p 150p 12.35n 25n)
rclkc clkc_source clkc 100
vclkr clkr_source 0 pulse(0 {vdd} 5n 150p 150p 12.35n 25n)
rclkr clkr_source clkr 100
cw_clkc clkc 0 10f
cw_clkr clkr 0 15f

* x2 held by the SC OTA, about 2 kOhm; the bisection alters the DC levels
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source inp 2k
rinn inn_source inn 2k
cinp inp 0 20f
cinn inn 0 20f

* sequencer flops in run mode
vforce_en force_en_source 0 0
vforce_bit force_bit_source 0 0
vrdac_en rdac_en_source 0 {vdd}
vpre pre_source 0 0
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

.control
set num_threads=1
save vdd comp
setplot const

* Both ends of the bracket must decide opposite ways before the search starts
let low = -0.1
let high = 0.1
let middle = low
let step = -2
let decisions = vector(2)
let missing = 0
let undecided = 0
while step < 10
  if step = -1
    let middle = high
  end
  if step >= 0
    let middle = (low + high) / 2
  end
  alter vinp dc = 0.9 + middle / 2
  alter vinn dc = 0.9 - middle / 2
  tran 50p 12n
  let level = -1
  meas tran level find v(comp) at=10n
  let missing = missing + (level lt 0)
  let undecided = undecided + (abs(level / v(vdd)[0] - 0.5) lt 0.4)
  let high_level = level gt v(vdd)[0] / 2
  set decided = $&high_level
  destroy $curplot
  setplot const
  if step < 0
    let decisions[step + 2] = $decided
  else
    if $decided
      let high = middle
    else
      let low = middle
    end
  end
  let step = step + 1
end

let offset_mv = 1000 * (low + high) / 2
if missing > 0
  echo "Error: $&missing decisions were not read"
end
if undecided > 0
  echo "Error: $&undecided decisions were not resolved 8 ns after CLKC"
end
if missing + undecided = 0
  if decisions[0] = decisions[1]
    echo "Error: the comparator decides the same way at -100 mV and +100 mV"
  else
    if decisions[0] = 1
      echo "Error: the comparator decides 1 at -100 mV, so its polarity is not the one searched"
    else
      echo "offset_mv = $&offset_mv"
    end
  end
end
.endc
.end
