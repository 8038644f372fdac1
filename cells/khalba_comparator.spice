* ------------------------------------------------------------------------------
* khalba_comparator.spice  --  clocked StrongARM comparator with SR latch
* ------------------------------------------------------------------------------

.subckt khalba_comparator vdd vss clkc inp inn auxp auxn q qb

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* tail switch
xtail  tail   clkc   vss    vss  sky130_fd_pr__nfet_01v8     w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58

* input pair
* Standard Vt, because an lvt pair of the same 16 um2 has 1.9 mV of offset
* sigma against 1.2 mV. At ss_cold a W/L of 4 decides 1 mV in 2.3 ns with
* the inputs at mid-rail, but in 2.9 ns 50 mV and 4.1 ns 100 mV below it.
xinp   nodep  inp    tail   vss  sky130_fd_pr__nfet_01v8     w=8  l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn   noden  inn    tail   vss  sky130_fd_pr__nfet_01v8     w=8  l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58

* offset-loop pair
* A tenth of the main pair's W/L and of the same Vt, so its gain tracks the
* main pair's over corners. Its gate is kept small, because the charge it
* takes at each clock edge kicks the high-impedance nodes that drive it.
xauxp  nodep  auxp   tail   vss  sky130_fd_pr__nfet_01v8     w=1.2 l=3   ad=0.348 as=0.348 pd=2.98 ps=2.98
xauxn  noden  auxn   tail   vss  sky130_fd_pr__nfet_01v8     w=1.2 l=3   ad=0.348 as=0.348 pd=2.98 ps=2.98

* tail leaker
* In the reset phase the tail was held only by the pair's and the switch's
* leakage, and ngspice's operating point fell back to a transient one. This
* long diode holds it near 0.5 V with 6 nA at tt (51 nA at ff_hot), which the
* precharge pfets supply; it steals nothing noticeable in a decision.
xleak  tail   tail   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupled nmos
xlatn1 outm   outp   nodep  vss  sky130_fd_pr__nfet_01v8     w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xlatn2 outp   outm   noden  vss  sky130_fd_pr__nfet_01v8     w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58

* cross-coupled pmos
xlatp1 outm   outp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xlatp2 outp   outm   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58

* precharge
* The pair drains are reset too, so no charge from the last decision is left.
* Those two pfets are standard Vt, because lvt ones stay on longer into the
* evaluation and their mismatch added about 1 mV of offset.
xpre1  outm   clkc   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xpre2  outp   clkc   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xpre3  nodep  clkc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xpre4  noden  clkc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* output inverters
* Latch gates are kept off outm and outp, because their input load follows
* the latch state and that imbalance made the comparator repeat its last bit.
xinvn1 setb   outm   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp1 setb   outm   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xinvn2 rstb   outp   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp2 rstb   outp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58

* set side, qb = nor(setb, q)
xsetn1 qb     setb   vss    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsetn2 qb     q      vss    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsetp1 setmid setb   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsetp2 qb     q      setmid vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58

* reset side, q = nor(rstb, qb)
xrstn1 q      rstb   vss    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xrstn2 q      qb     vss    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xrstp1 rstmid rstb   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58
xrstp2 q      qb     rstmid vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58

* wire loads
cwm outm vss 5f
cwp outp vss 5f

.ends
