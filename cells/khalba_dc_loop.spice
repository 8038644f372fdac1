* ------------------------------------------------------------------------------
* khalba_dc_loop.spice  --  integrating DC loop into the comparator
* ------------------------------------------------------------------------------

* The resonator blocks DC, so nothing else in the loop acts against the
* quantizer offset. A charge pump integrates the DAC switch drive into two
* capacitors, about 1.1 mV a clock against each bit at the comparator's
* auxiliary pair (0.1 mV at its input), so any offset within range leaves no
* mean in the bitstream. The pump steers one pmos and one nmos current
* between the two sides, so a clock up and a clock down move auxp - auxn by
* the same (Ip + In) T / C whatever the mismatch of Ip and In, which only
* moves the common mode that its own feedback holds. An 8-bit counter with
* R-2R ladders, tried first, needs about 570 transistors, as many again as
* the rest of the modulator, and ran its own bench about 25 times slower a
* clock than this pump.
.subckt khalba_dc_loop vdd vss ibias rst_n d db test_en auxp auxn

* ------------------------------------------------------------------------------
* Local mid-rail
* ------------------------------------------------------------------------------

* The switch drivers below run from it, so it is kept apart from the bias
* block's vcm, which sets the amplifiers' common modes. 2 x 600 kohm draw
* 1.5 uA, and the drivers take only gate charge from it.
xrtop  vdd  vmid vss sky130_fd_pr__res_high_po w=0.35 l=600
xrbot  vmid vss  vss sky130_fd_pr__res_high_po w=0.35 l=600
xcmid  vmid vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------

* The steering switches are driven between vmid and a rail, not rail to
* rail, so each sits in saturation and holds its tail at a fixed voltage.
* Switches in triode would let the tail follow the side it feeds and carry
* charge between the sides in proportion to auxp - auxn at every bit change,
* which leaks the integrator.
* Near-minimum devices, because each drives one small gate.
* pmos gates between vmid and vdd, low where they conduct; all off in test
* mode and reset, so both sides see the same leak and auxp - auxn holds
xhpp_a gpa  db     vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpt_a gpa  run    vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpn_a gpa  db     hpa  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhnt_a hpa  run    vmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpp_b gpb  d      vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpt_b gpb  run    vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpn_b gpb  d      hpb  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhnt_b hpb  run    vmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos gates between 0 and vmid, high where they conduct; off with the pmos
xlpt_a lpa  hold   vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpp_a gna  db     lpa  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnn_a gna  db     vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt_a gna  hold   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpt_b lpb  hold   vmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpp_b gnb  d      lpb  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnn_b gnb  d      vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt_b gnb  hold   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* control
* The pump stops in reset as well as in test mode, so the reset switches
* hold auxp and auxn at vmid and not at the pump current times their
* resistance.
xrsn   rst_b  rst_n   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsp   rst_b  rst_n   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrunn1 run    test_en vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrunn2 run    rst_b   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrunp1 runmid test_en vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrunp2 run    rst_b   runmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xholdn hold   run     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdp hold   run     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------

* pmos source, the reference pair's current
* l = 4 in every mirror of the loop, so the ratios hold at about 20 nA
xpsrc  pmid   cmr    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
* Off with the steering switches. With these alone off (l = 0.15) and the
* steering left to follow d, the held threshold drifted 162 uV over 76
* clocks at ff_hot, and with both off under 1 uV.
xphold ptail  hold   pmid  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
* a one (d high) feeds auxn, a zero auxp
* l = 0.5 for a low leak when off and a small gate charge
xpa    auxp   gpa    ptail  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb    auxn   gpb    ptail  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos sink, the sense pair's current
* a one drains auxp, a zero auxn
xna    auxp   gna    ntail  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb    auxn   gnb    ntail  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhold ntail  run    nmid   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsink nmid   ncm    vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrating capacitors, 5 pF a side
xcp    auxp   vss    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn    auxn   vss    sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* A pair on auxp and auxn against a pair on vmid splits a tail of about
* 45 nA. The first pair's current sets the sink and the second's the
* source, so a rise of the common mode raises In and lowers Ip, and the two
* balance with the common mode at vmid. The gates take no current, so
* auxp - auxn is not loaded. With the source mirrored from the bias block
* instead, the common mode settled 37 mV below vmid at tt, and after a
* reset to vmid the first steps were 30% larger while it settled.
* tail, l = 19 for about 45 nA from the bias block's 8/1 diode at 10 uA
xctail cms    ibias  vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=19   ad=0.12 as=0.12 pd=1.42 ps=1.42
* pairs of w = 1, l = 1, above minimum for the match that sets the common mode
xcsa   cmx    auxp   cms    vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsb   cmx    auxn   cms    vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xcra   cmr    vmid   cms    vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb   cmr    vmid   cms    vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference current onto the source
xcrd   cmr    cmr    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense current, mirrored twice onto the sink
xcxd   cmx    cmx    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xcxm   ncm    cmx    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xcnd   ncm    ncm    vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Reset to mid-range
* ------------------------------------------------------------------------------

* auxp and auxn are held at vmid while rst_n is low. Open, each switch sits
* with its gate 0.8 V or more beyond its source, so its leak at ff_hot is far
* below the pump current.
xrstpn auxp   rst_b  vmid   vss sky130_fd_pr__nfet_01v8     w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
xrstpp auxp   rst_n  vmid   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
xrstnn auxn   rst_b  vmid   vss sky130_fd_pr__nfet_01v8     w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
xrstnp auxn   rst_n  vmid   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire loads
cw_auxp  auxp  vss 10f
cw_auxn  auxn  vss 10f
cw_ptail ptail vss 2f
cw_ntail ntail vss 2f

.ends
