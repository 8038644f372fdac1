* ------------------------------------------------------------------------------
* khalba_bias.spice  --  reference mirror and mid-rail
* ------------------------------------------------------------------------------

.subckt khalba_bias vdd vss ibias vbp vcm

* reference diode
* 8/1 keeps Vov near 0.15 V, so tails keep headroom at 1.7 V
xmn0  ibias    ibias    vss      vss sky130_fd_pr__nfet_01v8     w=8   l=1   nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32

* pmos reference, cascoded
* the cascode holds the mirror drain at the diode's own voltage, because vbp
* swings from 0.9 V (ss_cold) to 1.45 V (ff_hot) and the L = 1 mirror gains
* about 8 % per volt
xmn1  mirror_n ibias    vss      vss sky130_fd_pr__nfet_01v8     w=8   l=1   nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
xmn1c vbp      cascode  mirror_n vss sky130_fd_pr__nfet_01v8     w=8   l=1   nf=2 ad=1.16 as=2.32 pd=9.16  ps=18.32
* lvt, because the standard pfet needs 1.3 V of gate drive at 10 uA
xmp1  vbp      vbp      vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=16  l=1   nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* cascode gate, two diodes at the mirror's current density
* fed from a resistor, not from vbp, so the cascode can't hold the pmos
* reference off at power-up; 0.4 to 2 uA over corners moves the mirror
* drain by only tens of mV
xrcas vdd      cascode  vss          sky130_fd_pr__res_high_po   w=0.35 l=380
xmca  cascode  cascode  stack    vss sky130_fd_pr__nfet_01v8     w=0.8 l=1   ad=0.232 as=0.232 pd=2.18 ps=2.18
xmcb  stack    stack    vss      vss sky130_fd_pr__nfet_01v8     w=0.8 l=1   ad=0.232 as=0.232 pd=2.18 ps=2.18

* mid-rail for the CMFB loops
* 2 x 300 kohm, 3 uA; only gates load it
xrtop vdd      vcm      vss          sky130_fd_pr__res_high_po   w=0.35 l=300
xrbot vcm      vss      vss          sky130_fd_pr__res_high_po   w=0.35 l=300
xcvcm vcm      vss                   sky130_fd_pr__cap_mim_m3_1  w=20  l=20

* wire loads
cw1 ibias   vss 20f
cw2 vbp     vss 20f
cw3 vcm     vss 20f
cw4 cascode vss 10f

.ends
