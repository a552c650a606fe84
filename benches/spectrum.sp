Olesig transistor spectrum: whole modulator (olesig with ct_integrator, sc_integrator, comparator, clock_gen) and its sequencer, one tone
* The tone's frequency (tone_hz) and differential amplitude (tone_level, a fraction of full scale) come from the
* corner's params. The record is the 2,048 bits from cycle 48 on, the conversion bench's window start.
.param input_level=0 vref_span=1.0 vtest=0 mode_code=0 trim_code=3
.param ramp_start=1 ramp_time=1p clock_start=5n reset_release=20n
.param record_cycles=2048 stop_time={clock_start + (48 + record_cycles + 1) * 25n}

.include $ROOT/spice/olesig.spice
.include $ROOT/benches/olesig_bench.spice

* Time-step guides
* These sources drive nothing but their own resistors. Their corners are breakpoints every 50 ps from 3.0 to
* 4.2 ns after each clock rise, where the retimed bit and the R-DAC legs switch at tt (the bit 3.46 to 3.60 ns
* after the clock in the conversion bench), so those edges are placed with the skew bench's 50 ps step while the
* rest of the cycle keeps the conversion deck's step control.
.param step_guide=50p guide_start={clock_start + 3.0n}
vguide0 guide0 0 pulse(0 1 {guide_start + 0 * 4 * step_guide} {step_guide} {step_guide} {step_guide} 25n)
vguide1 guide1 0 pulse(0 1 {guide_start + 1 * 4 * step_guide} {step_guide} {step_guide} {step_guide} 25n)
vguide2 guide2 0 pulse(0 1 {guide_start + 2 * 4 * step_guide} {step_guide} {step_guide} {step_guide} 25n)
vguide3 guide3 0 pulse(0 1 {guide_start + 3 * 4 * step_guide} {step_guide} {step_guide} {step_guide} 25n)
vguide4 guide4 0 pulse(0 1 {guide_start + 4 * 4 * step_guide} {step_guide} {step_guide} {step_guide} 25n)
vguide5 guide5 0 pulse(0 1 {guide_start + 5 * 4 * step_guide} {step_guide} {step_guide} {step_guide} 25n)
rguide0 guide0 0 1k
rguide1 guide1 0 1k
rguide2 guide2 0 1k
rguide3 guide3 0 1k
rguide4 guide4 0 1k
rguide5 guide5 0 1k

.csparam tone_half={tone_level / 2} tone_frequency={tone_hz}

.save v(clk) v(rst_n) v(dout) v(inp) v(inn)
* The conversion deck's tolerances, so the two compare
.options klu chgtol=5e-14 reltol=2e-3
.tran 1n {stop_time}

.control
set num_threads=1
* Tone on both input drivers, in antiphase about VCM, from the start of the run
alter @vinp[sin] = [ 0.9 $&tone_half $&tone_frequency 0 ]
alter @vinn[sin] = [ 0.9 -$&tone_half $&tone_frequency 0 ]
run
let clk = v(clk)
let rst_n = v(rst_n)
let dout = v(dout)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt clk rst_n dout vin
.endc
.end
