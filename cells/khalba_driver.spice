* ------------------------------------------------------------------------------
* khalba_driver.spice  --  two-stage class-AB summing driver
* ------------------------------------------------------------------------------

.subckt khalba_driver vdd vss vbn vbp vcm inp inn sump sumn gatep gaten cmfb cmgate dp dn

* ------------------------------------------------------------------------------
* Summing network
* ------------------------------------------------------------------------------

* input resistors, 49 kohm with the head
xrinp   inp     sump    vss sky130_fd_pr__res_high_po w=0.5 l=72.37
xrinn   inn     sumn    vss sky130_fd_pr__res_high_po w=0.5 l=72.37

* feedback, 50 kohm, crossed
xrfbp   dn      sump    vss sky130_fd_pr__res_high_po w=0.5 l=73.86
xrfbn   dp      sumn    vss sky130_fd_pr__res_high_po w=0.5 l=73.86

* feedback capacitors, 0.1 pF
* Rfb Cfb sets the tail of the DAC-step response, so Cfb is kept small.
xcfbp   sump    dn      sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcfbn   sumn    dp      sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* input pair, 15 uA a side, lvt for tail headroom at 1.7 V
xm1p    xp      gatep   tail    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xm1n    xn      gaten   tail    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* tail, 3 x the reference
xmtail  tail    vbn     vss     vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=3 ad=1.16 as=2.32 pd=9.16 ps=18.32

* loads, lvt at L = 0.35 to keep the first-stage pole high
* The gates sit on the midpoint of the load resistors, so the loads are
* diodes to the common mode and the resistors set the differential gain.
xm3p    xp      mid     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32
xm3n    xn      mid     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32
xrlp    xp      mid     vss sky130_fd_pr__res_high_po w=0.5 l=18
xrln    xn      mid     vss sky130_fd_pr__res_high_po w=0.5 l=18

* ------------------------------------------------------------------------------
* Class-AB output stage
* ------------------------------------------------------------------------------

* pull-ups, about 35 uA
* Drawn at 4/3 of the loads, but the loads sit at low VSD, so the pull-ups
* carry about 2.5 times the load current.
xmpup   dp      xp      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=5.8 pd=37.16 ps=46.45
xmpun   dn      xn      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=5.8 pd=37.16 ps=46.45

* crossed copies, a quarter of the opposite pull-up
* Each pull-down follows the other side's first-stage node, so it turns off
* while its own pull-up turns on (class AB) and no coupling capacitor or
* bias resistor is needed.
xmcrp   zp      xn      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcrn   zn      xp      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmzp    zp      zp      vss     vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmzn    zn      zn      vss     vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-downs, 6 x the z diodes
xmpdp   dp      zp      vss     vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.06 pd=27.74 ps=32.37
xmpdn   dn      zn      vss     vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.06 pd=27.74 ps=32.37

* common-mode control, a sink beside each z diode
* A high common mode starves the sinks, which leaves more of the copy
* current in the z diodes and pulls the outputs down.
xmsp    zp      cmgate  vss     vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn    zn      cmgate  vss     vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* output common-mode sense, 200 kohm a side, with a bypass for fast edges
xrcmp   dp      cmsense vss sky130_fd_pr__res_high_po w=0.35 l=200
xrcmn   dn      cmsense vss sky130_fd_pr__res_high_po w=0.35 l=200
xccmp   cmsense dp      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccmn   cmsense dn      sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error amplifier, 10 uA
* The diodes match the sinks, so the amplifier sits near balance when the
* sinks take the 4 to 5 uA that the quiescent point needs.
xmc1    cmfb    cmsense cmtail  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmc2    cmbal   vcm     cmtail  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmctl   cmtail  vbp     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmc3    cmfb    cmfb    vss     vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4    cmbal   cmbal   vss     vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cwsump  sump    vss 15f
cwsumn  sumn    vss 15f
cwxp    xp      vss 15f
cwxn    xn      vss 15f
cwzp    zp      vss 5f
cwzn    zn      vss 5f
cwmid   mid     vss 5f
cwtail  tail    vss 10f
cwcms   cmsense vss 10f
cwcmt   cmtail  vss 5f
cwcmf   cmfb    vss 10f
cwcmb   cmbal   vss 5f
cwdp    dp      vss 20f
cwdn    dn      vss 20f

.ends
