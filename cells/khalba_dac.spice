* ------------------------------------------------------------------------------
* khalba_dac.spice  --  1-bit current-steering feedback DAC
* ------------------------------------------------------------------------------

.subckt khalba_dac vdd vss vbn vbp d db outp outn

* ------------------------------------------------------------------------------
* Cascode bias, 1.25 uA each
* ------------------------------------------------------------------------------

* nmos cascode gate
* an lvt diode on a standard diode, each at the tail's current density, so the
* tail mirror drain sits at the reference diode's own voltage at every corner
xcnsrc  vcn     vbp     vdd     vdd sky130_fd_pr__pfet_01v8_lvt     w=2   l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
xcndio  vcn     vcn     vcnlow  vss sky130_fd_pr__nfet_01v8_lvt     w=1   l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58
xcnlow  vcnlow  vcnlow  vss     vss sky130_fd_pr__nfet_01v8         w=1   l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58

* pmos cascode gate
xcpsrc  vcp     vbn     vss     vss sky130_fd_pr__nfet_01v8         w=1   l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58
xcpdio  vcp     vcp     vdd     vdd sky130_fd_pr__pfet_01v8_lvt     w=0.5 l=4   ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode gate decoupling against switch kicks
xcnc    vcn     vss     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpc    vdd     vcp     sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ------------------------------------------------------------------------------
* Steered tail, 10 uA
* ------------------------------------------------------------------------------

* mirror, same 8/1 in two fingers as the reference
xtail   tailmid vbn     vss     vss sky130_fd_pr__nfet_01v8         w=8   l=1   nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
* lvt, so the cascode still saturates with outp or outn at 0.8 V
xtailc  tail    vcn     tailmid vss sky130_fd_pr__nfet_01v8_lvt     w=8   l=1   nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

* steering switches, d = 1 pulls the tail from outn
* small switches keep the gate charge dumped into the summing nodes low
xswd    outn    d       tail    vss sky130_fd_pr__nfet_01v8         w=2   l=0.5      ad=0.58 as=0.58 pd=4.58  ps=4.58
xswdb   outp    db      tail    vss sky130_fd_pr__nfet_01v8         w=2   l=0.5      ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Fixed halves, 5 uA each
* ------------------------------------------------------------------------------

* local pmos reference, 10 uA from a copy of the tail
* The halves mirror this cascoded diode and not vbp, so their drains sit at
* the reference's own voltage. vbp's diode runs 0.3 to 0.5 V further from the
* rail, and an L = 1 lvt pmos gains about 19 % per volt. The copy takes the
* tail's full 8/1 in two fingers, because a single 4 um finger of the same
* model carries 4 % less than half of it.
xfeed   feedmid vbn     vss     vss sky130_fd_pr__nfet_01v8         w=8   l=1   nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xfeedc  pref    vcn     feedmid vss sky130_fd_pr__nfet_01v8_lvt     w=8   l=1   nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xpref   prefmid pref    vdd     vdd sky130_fd_pr__pfet_01v8_lvt     w=8   l=2   m=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xprefc  pref    vcp     prefmid vdd sky130_fd_pr__pfet_01v8_lvt     w=8   l=1   m=2  ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirrors, one device of the reference each
* L = 2, because at ff_hot the reference cascode leaves 35 mV between
* their drains and the reference's
xplop   pmidp   pref    vdd     vdd sky130_fd_pr__pfet_01v8_lvt     w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
xplon   pmidn   pref    vdd     vdd sky130_fd_pr__pfet_01v8_lvt     w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes
xphip   outp    vcp     pmidp   vdd sky130_fd_pr__pfet_01v8_lvt     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
xphin   outn    vcp     pmidn   vdd sky130_fd_pr__pfet_01v8_lvt     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cwtail tail vss 10f
cwp    outp vss 10f
cwn    outn vss 10f
cwref  pref vss 10f

.ends
