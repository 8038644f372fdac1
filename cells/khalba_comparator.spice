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
* 4/4 gives 16 um2 per side for about 1.25 mV of sigma, and its narrow
* width halves the kickback of an 8/2 pair for 1 ns more delay
* lvt, so the pair still conducts at ss_cold with its inputs near 0.7 V
xinp   nodep  inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=4    ad=1.16 as=1.16 pd=8.58  ps=8.58
xinn   noden  inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=4    ad=1.16 as=1.16 pd=8.58  ps=8.58

* offset-loop pair
* an eighth of the main pair's W/L, so the DC loop's input range is a few
* tens of mV, and 8 um2 a side keeps its own offset small once scaled down
xauxp  nodep  auxp   tail   vss  sky130_fd_pr__nfet_01v8_lvt w=1  l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58
xauxn  noden  auxn   tail   vss  sky130_fd_pr__nfet_01v8_lvt w=1  l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58

* cross-coupled nmos
xlatn1 outm   outp   nodep  vss  sky130_fd_pr__nfet_01v8     w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xlatn2 outp   outm   noden  vss  sky130_fd_pr__nfet_01v8     w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58

* cross-coupled pmos
xlatp1 outm   outp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xlatp2 outp   outm   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58

* precharge
* the pair drains are reset too, so no charge from the last decision is left
xpre1  outm   clkc   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xpre2  outp   clkc   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xpre3  nodep  clkc   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xpre4  noden  clkc   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58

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
