* ------------------------------------------------------------------------------
* khalba_dc_loop.spice  --  bitstream DC loop into the comparator
* ------------------------------------------------------------------------------

* The resonator blocks DC, so nothing else in the loop acts against the
* quantizer offset, and from rest an offset can hold the bit constant. The
* DAC switch drive is low-passed here and fed to the comparator's small
* auxiliary pair, so a constant bit moves the threshold against itself.
* Its corner sits near 80 kHz, 25 times below fc, so the little in-band
* ripple it passes reaches the quantizer only and is shaped there like
* quantisation noise. A faster loop let the threshold wander with the last
* few bits by several mV.
.subckt khalba_dc_loop vdd vss d db test_en auxp auxn

* cross divider
* auxp takes mostly db and auxn mostly d, so a one (d high) pulls auxp down.
* 600 and 795 kohm give 14% of the 1.8 V swing differentially, about 22 mV
* at the comparator input, with the common mode at mid-rail whatever the bit.
* With 750 kohm (18 mV) the model lost the band-edge tone at ss_cold under a
* 6 mV offset.
xmostp db   auxp vss sky130_fd_pr__res_high_po w=0.35 l=600
xlessp d    auxp vss sky130_fd_pr__res_high_po w=0.35 l=795
xmostn d    auxn vss sky130_fd_pr__res_high_po w=0.35 l=600
xlessn db   auxn vss sky130_fd_pr__res_high_po w=0.35 l=795

* filter
* 3 pF across 2 x 342 kohm, about 2 us; more capacitance costs less area here
* than more poly
xfilter auxp auxn sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* test-mode clamp
* In test mode the DAC follows the PRBS, whose low-frequency content would
* move the threshold with the edge direction, so the loop is shorted out.
xinvn  test_en_b test_en vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp  test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclampn auxp test_en   auxn vss sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp auxp test_en_b auxn vdd sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_auxp      auxp      vss 10f
cw_auxn      auxn      vss 10f
cw_test_en_b test_en_b vss 2f

.ends
