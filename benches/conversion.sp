Olesig conversion: whole modulator (olesig with ct_integrator, sc_integrator, comparator, clock_gen) and its sequencer
* The input vin, a fraction of full scale (1 V differential), comes from the row
.param input_level={vin} vref_span=1.0 vtest=0 mode_code=0 trim_code=3
.param ramp_start=1 ramp_time=1p clock_start=5n reset_release=20n

.include $ROOT/spice/olesig.spice
.include $ROOT/benches/olesig_bench.spice

.save v(clk) v(rst_n) v(dout) v(xdut.bit) v(xdut.y1p) v(xdut.y1n) v(xdut.x2p) v(xdut.x2n)
+ i(vdd) i(vrefp) i(vrefn) i(vcm) v(vdd_source) v(vrefp_source) v(vrefn_source) v(vcm_source)
* KLU, a charge tolerance of 0.05 pC in place of 0.01 pC and a relative tolerance of 2e-3. At 0.1 pC the retiming
* flop missed about one decision in a hundred at ss_cold, so the run counts its wrong decisions. Device bypass is
* left off because it moved the RC test's ramp by 0.16 cycle. The sequencer's XSPICE devices make ngspice hold the
* truncation tolerance at 1. Raising it with xtrtol (3 or 7) halved the run time but gave 8 to 28 wrong decisions
* a run, so it stays at 1.
.options klu chgtol=5e-14 reltol=2e-3
.tran 1n 6210n

.control
set num_threads=1
run
let window_start = 5n + 48 * 25n
let window_stop = 5n + 248 * 25n
meas tran idd avg i(vdd) from=$&window_start to=$&window_stop
meas tran irefp avg i(vrefp) from=$&window_start to=$&window_stop
meas tran irefn avg i(vrefn) from=$&window_start to=$&window_stop
meas tran icm avg i(vcm) from=$&window_start to=$&window_stop
let supply = v(vdd_source)
let vrp = v(vrefp_source)
let vrn = v(vrefn_source)
let vc = v(vcm_source)
* Reference and bias power is counted whichever way its current flows
let p_vdd = -supply[0] * idd + supply[0] * 10u
let p_refs = abs(vrp[0] * irefp) + abs(vrn[0] * irefn) + abs(vc[0] * icm)
let power_mw = 1e3 * (p_vdd + p_refs)
echo "power_mw = $&power_mw"
let clk = v(clk)
let rst_n = v(rst_n)
let dout = v(dout)
let bit = v(xdut.bit)
let y1p = v(xdut.y1p)
let y1n = v(xdut.y1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt clk rst_n dout bit y1p y1n x2p x2n
.endc
.end
