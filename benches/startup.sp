Olesig start-up: whole modulator (olesig) held in reset (mode 11) while the supply ramps up in 1 us
.param input_level=0 vref_span=1.0 vtest=0 mode_code=3 trim_code=3
.param ramp_start=0 ramp_time=1u clock_start=1.1u reset_release=1.2u

.include $ROOT/spice/olesig.spice
.include $ROOT/benches/olesig_bench.spice

.save v(clk) v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.x2p) v(xdut.x2n)
* KLU and a charge tolerance of 0.05 pC in place of 0.01 pC
.options klu chgtol=5e-14
* The run stops at 2 us, 0.7 us after the slowest corner settles. The last 20 cycles set the final value, so a
* start-up slower than 1.5 us reads as still moving, a failure rather than a figure.
.tran 1n 2u

.control
set num_threads=1
run
let clk = v(clk)
let vcm = v(vcm)
let y1p = v(xdut.y1p)
let y1n = v(xdut.y1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata startup.txt clk vcm y1p y1n x2p x2n
.endc
.end
