sc_ac: SC OTA loop gain in the integrating phase (PHI2 closed, C-DAC at TRIM = 7)

vdd vdd 0 {vdd}
vss vss 0 0

* references and common mode through 50 Ohm
vcm0 cm0 0 0.9
rcm cm0 vcm 50
vrefp0 refp0 0 1.4
rrefp refp0 vrefp 50
vrefn0 refn0 0 0.4
rrefn refn0 vrefn 50

* 10 uA bias, sunk by an NMOS mirror as in the CT block
ibias vdd nref 10u
xbias1 nref nref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xbias2 ib nref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

x1 vdd vss ib sumn sump vop von cmc vbc sc_ota

* Tian probes: differential at the outputs, common mode at CMC
vprobep outp vop dc 0 ac 0
vproben outn von dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
vprobec cmc cmcnet dc 0 ac 0
iprobec 0 cmc dc 0 ac 0

* Cs with its PHI2 switches closed: bottom plate to VCM, top plate to the summing node
xcsp tp lp sky130_fd_pr__cap_mim_m3_1 W=4.322 L=4.322 MF=9 m=9
xcsn tn ln sky130_fd_pr__cap_mim_m3_1 W=4.322 L=4.322 MF=9 m=9
xs2pn lp vdd vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xs2pp lp vss vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xs2nn ln vdd vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xs2np ln vss vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xs4pn tp vdd sump vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xs4pp tp vss sump vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xs4nn tn vdd sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xs4np tn vss sumn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
* open input, top-plate and Cf2 reset switches still load their nodes
xs1pn ipin phi1off lp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xs1pp ipin vdd lp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812
xs1nn inin phi1off ln vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xs1np inin vdd ln vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812
rinp ipin vcm 200
rinn inin vcm 200
vphi1off phi1off 0 0
xs3pn tp phi1off vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xs3pp tp vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xsrpn sump phi1off outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsrpp sump vdd outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xsrnn sumn phi1off outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsrnp sumn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xs3nn tn phi1off vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xs3np tn vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145

* C-DAC at its largest code (141 fF), bit 1: OUTP side on VREFP, OUTN side on VREFN
xcdp tp dp sky130_fd_pr__cap_mim_m3_1 W=8.258 L=8.258 MF=1 m=1
xcdn tn dn sky130_fd_pr__cap_mim_m3_1 W=8.258 L=8.258 MF=1 m=1
xrdp dp vss vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7.5 nf=4 ad=1.087 as=1.631 pd=8.66 ps=12.99 nrd=0.03867 nrs=0.03867
xrdn dn vdd vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=2 ad=0.5655 as=1.131 pd=4.48 ps=8.96 nrd=0.07436 nrs=0.07436

* Cf2, bottom plate on the output
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 W=4.322 L=4.322 MF=20 m=20
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.322 L=4.322 MF=20 m=20
* DC path only: the pole of 10 MOhm with Cf2 sits at 20 kHz, far below the crossover
rdcp outp sump 10meg
rdcn outn sumn 10meg

* SC CMFB in PHI2: refresh capacitors joined across the sense capacitors
xccp cmcnet outp sky130_fd_pr__cap_mim_m3_1 W=5.327 L=5.327 MF=1 m=1
xccn cmcnet outn sky130_fd_pr__cap_mim_m3_1 W=5.327 L=5.327 MF=1 m=1
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 W=3.723 L=3.723 MF=1 m=1
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 W=3.723 L=3.723 MF=1 m=1
xsc3pn rbp vdd outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsc3pp rbp vss outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsc4pn rtp vdd cmcnet vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsc4pp rtp vss cmcnet vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsc3nn rbn vdd outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsc3np rbn vss outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsc4nn rtn vdd cmcnet vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsc4np rtn vss cmcnet vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* DC only: CMC sits VCM - VBC under the output common mode, as the refresh capacitors hold it
rcmp outp cmsense 10meg
rcmn outn cmsense 10meg
vshift cmsense cmcnet 0.15

* comparator input pair (its own size, tail and drains at reset) and the CT resonator capacitor with its switch
xcmpp cmpd outp cmptail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
xcmpn cmpd outn cmptail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
vcmpd cmpd 0 0
vcmpt cmptail 0 0
xgsp outp vdd cgp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xgsn outn vdd cgn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xcgp vcm cgp sky130_fd_pr__cap_mim_m3_1 W=2.158 L=2.158 MF=1 m=1
xcgn vcm cgn sky130_fd_pr__cap_mim_m3_1 W=2.158 L=2.158 MF=1 m=1

* estimated wire loads and MIM bottom plates, as in sc_integrator
cw1 sump 0 10f
cw2 sumn 0 10f
cw3 outp 0 34.4f
cw4 outn 0 34.4f
cw5 tp 0 5f
cw6 tn 0 5f
cw7 lp 0 5.9f
cw8 ln 0 5.9f
cw9 dp 0 2.25f
cw10 dn 0 2.25f

.control
set num_threads=1

* settle the level shift on VBC, which the bias sets
op
let shift = 0.9 - v(vbc)
alter vshift dc = shift
op
let shift = 0.9 - v(vbc)
alter vshift dc = shift
op
let out_cm = v(outp)
let cmc_dc = v(cmc)
let vbc_dc = v(vbc)
echo "operating point: output $&out_cm V, CMC $&cmc_dc V, VBC $&vbc_dc V"

* differential loop: voltage injection, then current injection
alter vprobep ac = 0.5
alter vproben ac = -0.5
ac dec 40 1k 10g
set dm_v = $curplot
let dm_forward = v(outp) - v(outn)
let dm_return = v(vop) - v(von)
let dm_input = v(sump) - v(sumn)
alter vprobep ac = 0
alter vproben ac = 0
alter iprobep ac = 0.5
alter iproben ac = -0.5
ac dec 40 1k 10g
let i_return = -(i(vprobep) - i(vproben))
let tv = -{$dm_v}.dm_return/{$dm_v}.dm_forward
let ti = -i_return/(1 + i_return)
let loop_dm = (tv*ti - 1)/(tv + ti + 2)
let loop_dm_db = db(loop_dm)
let loop_dm_deg = 180/pi*cph(loop_dm)
let gain = db({$dm_v}.dm_return/{$dm_v}.dm_input)
meas ac ugf_dm when loop_dm_db=0
meas ac phase_dm find loop_dm_deg when loop_dm_db=0
meas ac a0 find gain at=1k
let pm_dm_deg = 180 + phase_dm
let ugf_mhz = ugf_dm/1e6
let gain_db = a0
echo "pm_dm_deg = $&pm_dm_deg"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
alter iprobep ac = 0
alter iproben ac = 0

* common-mode loop through the sense capacitors, broken at CMC
alter vprobec ac = 1
ac dec 40 1k 10g
set cm_v = $curplot
let cm_forward = v(cmc)
let cm_return = v(cmcnet)
alter vprobec ac = 0
alter iprobec ac = 1
ac dec 40 1k 10g
let i_return = -i(vprobec)
let tv = -{$cm_v}.cm_return/{$cm_v}.cm_forward
let ti = -i_return/(1 + i_return)
let loop_cm = (tv*ti - 1)/(tv + ti + 2)
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180/pi*cph(loop_cm)
meas ac ugf_cm when loop_cm_db=0
meas ac phase_cm find loop_cm_deg when loop_cm_db=0

let pm_cm_deg = 180 + phase_cm
let ugf_cm_mhz = ugf_cm/1e6
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
.endc
.end
