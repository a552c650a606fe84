* Bench around the whole modulator: supply, references, input, clock, reset, mode and trim
* The deck sets input_level (fraction of full scale), vref_span, vtest, mode_code, trim_code, ramp_start (0 for a supply
* ramp from zero, 1 for supplies already up), ramp_time, clock_start and reset_release.
.param vcm=0.9
.param refp_level={vcm + vref_span/2} refn_level={vcm - vref_span/2}
.param vtp_level={vcm + vtest/2} vtn_level={vcm - vtest/2}
.param inp_level={vcm + input_level/2} inn_level={vcm - input_level/2}
.param mode1_level={vdd * floor(mode_code / 2)} mode0_level={vdd * (mode_code - 2 * floor(mode_code / 2))}
.param trim2_level={vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
.param trim1_level={vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
.param trim0_level={vdd * (trim_code - 2 * floor(trim_code / 2))}

.model olesig_sequencer d_cosim simulation="$ROOT/build/cosim/olesig_cosim.so" delay=300p

* supply and references, each with its source impedance and decoupling
vdd vdd_source 0 pwl(0 {ramp_start * vdd} {ramp_time} {vdd})
rvdd vdd_source vdd 0.2
vss vss 0 0
vrefp vrefp_source 0 pwl(0 {ramp_start * refp_level} {ramp_time} {refp_level})
rrefp vrefp_source vrefp 10
crefp vrefp 0 100p
vrefn vrefn_source 0 pwl(0 {ramp_start * refn_level} {ramp_time} {refn_level})
rrefn vrefn_source vrefn 10
crefn vrefn 0 100p
vcm vcm_source 0 pwl(0 {ramp_start * vcm} {ramp_time} {vcm})
rcm vcm_source vcm 10
ccm vcm 0 100p
vtp vtp_source 0 pwl(0 {ramp_start * vtp_level} {ramp_time} {vtp_level})
rtp vtp_source vtp 10
ctp vtp 0 100p
vtn vtn_source 0 pwl(0 {ramp_start * vtn_level} {ramp_time} {vtn_level})
rtn vtn_source vtn 10
ctn vtn 0 100p
ibias vdd ibias pwl(0 {ramp_start * 10u} {ramp_time} 10u)
rbias vdd ibias 10meg

* input from a 100 Ohm driver
vinp inp_source 0 pwl(0 {ramp_start * inp_level} {ramp_time} {inp_level})
rinp inp_source inp 100
vinn inn_source 0 pwl(0 {ramp_start * inn_level} {ramp_time} {inn_level})
rinn inn_source inn 100

* clock, reset, mode and trim
vclk clk_source 0 pulse(0 {vdd} {clock_start} 150p 150p 12.35n 25n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 0.2n} {vdd})
rrst rst_source rst_n 1k
vmode1 mode1_source 0 pwl(0 {ramp_start * mode1_level} {ramp_time} {mode1_level})
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 pwl(0 {ramp_start * mode0_level} {ramp_time} {mode0_level})
rmode0 mode0_source mode0 1k
vtrim2 trim2_source 0 pwl(0 {ramp_start * trim2_level} {ramp_time} {trim2_level})
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 pwl(0 {ramp_start * trim1_level} {ramp_time} {trim1_level})
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 pwl(0 {ramp_start * trim0_level} {ramp_time} {trim0_level})
rtrim0 trim0_source trim0 1k

xdut vdd vss inp inn vrefp vrefn vcm vtp vtn ibias clk rst_n mode1 mode0 trim2 trim1 trim0
+ dout done count7 count6 count5 count4 count3 count2 count1 count0 olesig
cdout dout 0 50f
