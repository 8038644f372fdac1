* ------------------------------------------------------------------------------
* khalba_cc_array.spice  --  trimmed C0 cancellation bridge
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One trimmed bank: 1650 fF fixed plus 15 units of 40 fF
* ------------------------------------------------------------------------------

* An open bit's bottom plate is clamped to the clamp port. Cc_a and Cc_b clamp
* to vss, so sp and sn carry the same off units to ground. Cd clamps to its
* own top plate, so its off units hold no charge and add nothing to sn.
.subckt khalba_cc_bank vdd vss drive sense clamp trim3 trim2 trim1 trim0 trim3_b trim2_b trim1_b trim0_b

* fixed part
* four 414 fF plates, 14.25 um a side, so the MIM edge term spreads only -12/+13 %
* over corners; the size centres the trim range between ss_cold and ff_hot with
* the drawn dn-to-sp coupling (about 87 fF) counted
xcf0 sense drive sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25
xcf1 sense drive sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25
xcf2 sense drive sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25
xcf3 sense drive sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25

* trim units
* 40 fF each (2 % of C0), 4.32 um a side; separate instances so each draws its own mismatch
xcu00 sense bottom0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu10 sense bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu11 sense bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu20 sense bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu21 sense bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu22 sense bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu23 sense bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu30 sense bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu31 sense bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu32 sense bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu33 sense bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu34 sense bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu35 sense bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu36 sense bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu37 sense bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* bottom-plate switches
* T-gate per bit scaled with its weight, 2 um a unit, which keeps the off
* switches' junctions on a Cd bottom plate, which sit on sn, under 3 fF a unit
* lvt pmos, because the T-gate passes vcm with only vdd/2 of gate drive
xsn0 drive trim0   bottom0 vss sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsp0 drive trim0_b bottom0 vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsn1 drive trim1   bottom1 vss sky130_fd_pr__nfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsp1 drive trim1_b bottom1 vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsn2 drive trim2   bottom2 vss sky130_fd_pr__nfet_01v8     w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp2 drive trim2_b bottom2 vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn3 drive trim3   bottom3 vss sky130_fd_pr__nfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp3 drive trim3_b bottom3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* off-state clamps
xcl0 bottom0 trim0_b clamp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl1 bottom1 trim1_b clamp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl2 bottom2 trim2_b clamp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl3 bottom3 trim3_b clamp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends

* ------------------------------------------------------------------------------
* Bridge: Cc_a dn to sp, Cc_b dp to sn, Cd dn to sn
* ------------------------------------------------------------------------------

.subckt khalba_cc_array vdd vss dp dn sp sn trim3 trim2 trim1 trim0

* trim inverters
xi0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* banks
* bottom plates face the drivers, top plates the sense virtual grounds
xcca vdd vss dn sp vss trim3 trim2 trim1 trim0 trim3_b trim2_b trim1_b trim0_b khalba_cc_bank
xccb vdd vss dp sn vss trim3 trim2 trim1 trim0 trim3_b trim2_b trim1_b trim0_b khalba_cc_bank
xccd vdd vss dn sn sn  trim3 trim2 trim1 trim0 trim3_b trim2_b trim1_b trim0_b khalba_cc_bank

* sp ground balance for the open Cd bottom plates
* An open Cd unit puts its bottom-plate wiring and switch junctions, 11 to
* 14 fF drawn, on sn, so each open bit hangs 11.5 fF a unit on sp from a
* clamped plate.
xcg0 sp ground0 sky130_fd_pr__cap_mim_m3_1 w=2.4  l=2.4
xcg1 sp ground1 sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xcg2 sp ground2 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcg3 sp ground3 sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63
xgc0 ground0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgc1 ground1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgc2 ground2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgc3 ground3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* plate shorts
* A closed bit ties its balance plate to sp, so the plate has a DC path and
* the shorted MIM adds nothing. Left on an off clamp alone, the plate had no
* DC path, and ngspice's operating point fell back to a transient one.
* Minimum size, because each adds its drain junction, about 0.3 fF, to sp
* at every code.
xgs0 ground0 trim0 sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgs1 ground1 trim1 sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgs2 ground2 trim2 sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgs3 ground3 trim3 sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* balance for the off-chip pad and board
* 1 pF on dn matches the 1 pF that dp carries outside
xcbal_dn dn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* sn's balance is gate oxide, which moves 0.4 % over corners where a MIM plate
* moves 12 %, because the pad it matches on sp does not move; sn sits at vcm,
* far into inversion for an lvt gate; it is 0.95 pF because the drawn sn
* wiring adds the rest
xcbal_sn vss sn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=12.71 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends
