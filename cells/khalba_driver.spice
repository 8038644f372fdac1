* ------------------------------------------------------------------------------
* khalba_driver.spice  --  two-stage class-AB summing driver
* ------------------------------------------------------------------------------

.subckt khalba_driver vdd vss vbn vbp vcm inp inn sump sumn gatep gaten cmfb cmgate dp dn

* ------------------------------------------------------------------------------
* Summing network
* ------------------------------------------------------------------------------

* input resistors, 49 kohm with the heads, in two folded segments
xrinp1  inp     rinp    vss sky130_fd_pr__res_high_po_0p69 l=50.9
xrinp2  rinp    sump    vss sky130_fd_pr__res_high_po_0p69 l=50.9
xrinn1  inn     rinn    vss sky130_fd_pr__res_high_po_0p69 l=50.9
xrinn2  rinn    sumn    vss sky130_fd_pr__res_high_po_0p69 l=50.9

* feedback, 50 kohm, crossed
xrfbp1  dn      rfbp    vss sky130_fd_pr__res_high_po_0p69 l=51.96
xrfbp2  rfbp    sump    vss sky130_fd_pr__res_high_po_0p69 l=51.96
xrfbn1  dp      rfbn    vss sky130_fd_pr__res_high_po_0p69 l=51.96
xrfbn2  rfbn    sumn    vss sky130_fd_pr__res_high_po_0p69 l=51.96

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
* The gates sit on the midpoint of the 20 kohm load resistors, so the loads
* are diodes to the common mode and the resistors set the differential gain.
* Larger resistors gain DC loop gain but cost phase margin once the wiring
* of the first-stage nodes is extracted.
xm3p    xp      mid     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32
xm3n    xn      mid     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32
xrlp1   xp      rlp     vss sky130_fd_pr__res_high_po_0p69 l=20
xrlp2   rlp     mid     vss sky130_fd_pr__res_high_po_0p69 l=20
xrln1   xn      rln     vss sky130_fd_pr__res_high_po_0p69 l=20
xrln2   rln     mid     vss sky130_fd_pr__res_high_po_0p69 l=20

* ------------------------------------------------------------------------------
* Class-AB output stage
* ------------------------------------------------------------------------------

* pull-ups, about 32 uA
* Drawn at 4/3 of the loads, but the loads sit at low VSD, so the pull-ups
* carry about 2.3 times the load current.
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

* pull-downs, 4 x the z diodes, so that both halves of the stage push about
* equally hard on a DAC edge
xmpdp   dp      zp      vss     vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.58 ps=23.23
xmpdn   dn      zn      vss     vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.58 ps=23.23

* common-mode control in the z diodes
* A fixed 5 uA from vbp and a CMFB sink near 8 uA share each z node, so the
* sink works at a useful gm while the net correction stays small. A high
* common mode starves the sinks, which leaves more current in the z diodes.
xmfp    zp      vbp     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfn    zn      vbp     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp    zp      cmgate  vss     vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsn    zn      cmgate  vss     vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* output common-mode sense, 200 kohm a side, with a bypass for fast edges
xrcmp1  dp      rcmp1   vss sky130_fd_pr__res_high_po_0p35 l=49.29
xrcmp2  rcmp1   rcmp2   vss sky130_fd_pr__res_high_po_0p35 l=49.29
xrcmp3  rcmp2   rcmp3   vss sky130_fd_pr__res_high_po_0p35 l=49.29
xrcmp4  rcmp3   cmsense vss sky130_fd_pr__res_high_po_0p35 l=49.29
xrcmn1  dn      rcmn1   vss sky130_fd_pr__res_high_po_0p35 l=49.29
xrcmn2  rcmn1   rcmn2   vss sky130_fd_pr__res_high_po_0p35 l=49.29
xrcmn3  rcmn2   rcmn3   vss sky130_fd_pr__res_high_po_0p35 l=49.29
xrcmn4  rcmn3   cmsense vss sky130_fd_pr__res_high_po_0p35 l=49.29
xccmp   cmsense dp      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccmn   cmsense dn      sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error amplifier, 10 uA
* The sinks are 1.5 times the diodes, so the amplifier sits near balance
* when the sinks take the 7 to 8 uA that the quiescent point needs.
xmc1    cmfb    cmsense cmtail  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmc2    cmbal   vcm     cmtail  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmctl   cmtail  vbp     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmc3    cmfb    cmfb    vss     vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4    cmbal   cmbal   vss     vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
