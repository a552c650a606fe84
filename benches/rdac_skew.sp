R-DAC skew bench: forced 1100 and 1010 through the retiming driver and the R-DAC into y1 at full reference
* Cycle k starts at 5 ns + k * 25 ns. Cycles 0 and 1 hold the reset state (S_pre closed, legs on VTP and VTN),
* cycles 2 and 3 put a forced 0 on the DAC, 4 to 19 repeat 1100, cycle 20 is a 1, 21 to 34 repeat 1010 and
* cycle 35 holds the 0 of cycle 34. The SC stage passes y1 to the comparator, so the comparator decides on the
* signal while the mux forces the bit.

* supply, references, common mode and input, each with its source impedance
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.2
vss vss 0 0
vrefp vrefp_source 0 1.4
rrefp vrefp_source vrefp 10
crefp vrefp 0 100p
vrefn vrefn_source 0 0.4
rrefn vrefn_source vrefn 10
crefn vrefn 0 100p
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ccm vcm 0 100p
rtp vcm vtp 10
ctp vtp 0 100p
rtn vcm vtn 10
ctn vtn 0 100p
ibias vdd ibias 10u
rbias vdd ibias 10meg
rinp vcm inp 100
rinn vcm inn 100

* clock through 50 Ohm into the clock generator
vclk clk_source 0 pulse(0 {vdd} 5n 150p 150p 12.35n 25n)
rclk clk_source clk 50

* controls as the sequencer sets them, 0.4 ns after each clock rise
vhigh high_source 0 {vdd}
rin_en high_source in_en 1k
rforce_en high_source force_en 1k
rpass high_source pass 1k
rt_swap vss t_swap 1k
rcdac_en vss cdac_en 1k
rres_en vss res_en 1k
rtrim2 vss trim2 1k
rtrim1 high_source trim1 1k
rtrim0 high_source trim0 1k
vforce_bit force_bit_source 0 pwl(0 0 105.4n 0 105.55n {vdd} 155.4n {vdd} 155.55n 0 205.4n 0 205.55n {vdd}
+ 255.4n {vdd} 255.55n 0 305.4n 0 305.55n {vdd} 355.4n {vdd} 355.55n 0 405.4n 0 405.55n {vdd}
+ 455.4n {vdd} 455.55n 0 505.4n 0 505.55n {vdd} 555.4n {vdd} 555.55n 0 580.4n 0 580.55n {vdd}
+ 605.4n {vdd} 605.55n 0 630.4n 0 630.55n {vdd} 655.4n {vdd} 655.55n 0 680.4n 0 680.55n {vdd}
+ 705.4n {vdd} 705.55n 0 730.4n 0 730.55n {vdd} 755.4n {vdd} 755.55n 0 780.4n 0 780.55n {vdd}
+ 805.4n {vdd} 805.55n 0 830.4n 0 830.55n {vdd} 855.4n {vdd} 855.55n 0)
rforce_bit force_bit_source force_bit 1k
vrdac_en rdac_en_source 0 pwl(0 0 55.4n 0 55.55n {vdd})
rrdac_en rdac_en_source rdac_en 1k
vpre pre_source 0 pwl(0 {vdd} 55.4n {vdd} 55.55n 0)
rpre pre_source pre 1k

* the analog blocks as the top level joins them
xclock vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc clkr clock_gen
xct vdd vss ibias ib_sc inp inn vcm vrefp vrefn vtp vtn y1p y1n x2p x2n phi1 phi1b phi2 phi2b
+ bit bitb dacon prer in_en t_swap res_en y1p y1n ct_cm ct_cm ct_integrator
xsc vdd vss ib_sc y1p y1n x2p x2n vcm vrefp vrefn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkr
+ bit bitb cdac_en pass trim0 trim1 trim2 sc_integrator
xcomp vdd vss x2p x2n clkc clkr force_en force_bit rdac_en pre comp bit bitb dacon prer dout comparator

* top-level wiring and the sequencer's input and output pin loads
cw_y1p y1p 0 25f
cw_y1n y1n 0 25f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f
cw_bit bit 0 40f
cw_bitb bitb 0 40f
cw_dacon dacon 0 15f
cw_prer prer 0 15f
cw_comp comp 0 20f
cw_ib ib_sc 0 30f
cw_phi1 phi1 0 30f
cw_phi1b phi1b 0 30f
cw_phi2 phi2 0 30f
cw_phi2b phi2b 0 30f
cw_phi1e phi1e 0 20f
cw_phi1eb phi1eb 0 20f
cw_phi2e phi2e 0 20f
cw_phi2eb phi2eb 0 20f
cw_clkc clkc 0 10f
cw_clkr clkr 0 15f
cdout dout 0 50f

* The driver latches hold no state of their own before the first clock, so the run starts them where the
* sequencer's reset leaves them: S_pre closed, DAC off, bit 0
.ic v(xcomp.prer_q)={vdd} v(xcomp.prer_qb)=0 v(xcomp.dacon_q)=0 v(xcomp.dacon_qb)={vdd}
+ v(xcomp.bit_q)=0 v(xcomp.bit_qb)={vdd}

.save v(clk) v(bit) v(y1p) v(y1n) v(xct.legp) v(xct.legn)
* Steps of at most 50 ps. The step control alone, at 0.05 or 0.01 pC, placed the DAC edge 0.1 to 0.6 ns early
* and moved it from cycle to cycle, which swamps a skew of tens of picoseconds. KLU gives the same skew in half
* the time of the default solver.
.options klu chgtol=5e-14
.tran 1n 894n 0 50p

.control
set num_threads=1
run
let clk = v(clk)
let bit = v(bit)
let y1 = v(y1p) - v(y1n)
let leg = v(xct.legp) - v(xct.legn)
set wr_singlescale
set wr_vecnames
wrdata rdac_skew.txt clk bit y1 leg
echo "cycles = 36"
.endc
.end
