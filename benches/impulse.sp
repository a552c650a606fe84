Olesig impulse test: whole modulator (olesig) with its sequencer forcing one DAC cycle at the reduced reference
* Mode 10 with VTP = VTN. The input carries 0.3 of full scale, which the open input switch must keep out.
.param input_level=0.3 vref_span=0.117 vtest=0 mode_code=2 trim_code=3
.param ramp_start=1 ramp_time=1p clock_start=5n reset_release=20n

.include $ROOT/spice/olesig.spice
.include $ROOT/benches/olesig_bench.spice

.save v(clk) v(rst_n) v(xdut.clkc) v(xdut.bit) v(xdut.x2p) v(xdut.x2n) v(vrefp) v(vrefn) v(xdut.xct.legp)
+ v(xdut.xct.legn)
* KLU alone, at the default charge tolerance. The impulse figure rests on millivolts at x2, and a 0.1 pC
* tolerance moved it by 0.7 % of V_RT.
.options klu
.tran 1n 1850n

.control
set num_threads=1
run
let clk = v(clk)
let rst_n = v(rst_n)
let clkc = v(xdut.clkc)
let bit = v(xdut.bit)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let refp = v(vrefp)
let refn = v(vrefn)
let leg = v(xdut.xct.legp) - v(xdut.xct.legn)
set wr_singlescale
set wr_vecnames
wrdata impulse.txt clk rst_n clkc bit x2p x2n refp refn leg
.endc
.end
