KHALBA production test mode, Cc 5% above and below C0
* ------------------------------------------------------------------------------
* testmode.sp  --  two parts from rest, correlator co-simulated
* ------------------------------------------------------------------------------

.include $ROOT/cells/khalba.spice

.param fs     = 8e6
.param code   = 8
.param clocks = 56
.csparam supply = {vdd}
.csparam tstop  = {clocks/fs}
.csparam fs_cs  = {fs}

* KLU cuts the two-modulator transient by about a quarter
.option klu

* ------------------------------------------------------------------------------
* Supplies, clock and control
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
iref_above vdd ibias_above 10u
iref_below vdd ibias_below 10u

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fs - 1n} {1/fs})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {2.25/fs} 0 {2.25/fs + 1n} {vdd})
vtest test_en 0 {vdd}

vtrim3 trim3 0 {vdd * floor(code/8)}
vtrim2 trim2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd * (code - 2*floor(code/2))}

* inputs at mid-rail through their 1 kohm sources
vmid mid 0 {vdd/2}
rinp_above mid inp_above 1k
rinn_above mid inn_above 1k
rinp_below mid inp_below 1k
rinn_below mid inn_below 1k

* ------------------------------------------------------------------------------
* Parts: Cc_a 5% above C0, and 5% below
* ------------------------------------------------------------------------------

* Each part's C0 is built from the plates of the drawn Cc_a bank at the reset
* code (four 14.25 um plates and eight 4.32 um units) and its drawn dn-to-sp
* coupling of about 87 fF, scaled by m, so that Cc_a sits 5% above or below
* it at every process and cap corner. An analysis before the transient would
* stop the co-simulation, so C0 can't be measured and set in the same deck.
.subckt khalba_mems_part dp sp scale=1
rm dp mems1 5k
lm mems1 mems2 0.358
cm mems2 sp 17.7f
xc0_0 sp dp sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 m={scale}
xc0_1 sp dp sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 m={scale}
xc0_2 sp dp sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 m={scale}
xc0_3 sp dp sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 m={scale}
xc0_4 sp dp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 m={8*scale}
cwire sp dp {87f*scale}
cpad_dp dp 0 1p
cpad_sp sp 0 1p
.ends

xmems_above dp_above sp_above khalba_mems_part scale={1/1.05}
xmems_below dp_below sp_below khalba_mems_part scale={1/0.95}

xabove vdd 0 inp_above inn_above ibias_above clk dp_above sp_above trim3 trim2 trim1 trim0
+ test_en rst_n prbs_above comp_above bit_above khalba
xbelow vdd 0 inp_below inn_below ibias_below clk dp_below sp_below trim3 trim2 trim1 trim0
+ test_en rst_n prbs_below comp_below bit_below khalba

* ------------------------------------------------------------------------------
* Correlator, co-simulated in Icarus
* ------------------------------------------------------------------------------

* part 1 is the part with Cc above C0, part 0 the one below
aread [rst_n clk test_en comp_above comp_below] [rst_d clk_d test_en_d comp_above_d comp_below_d] read_bridge
.model read_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)

acorrelator [rst_d clk_d test_en_d comp_above_d comp_below_d]
+ [e1_3 e1_2 e1_1 e1_0 e0_3 e0_2 e0_1 e0_0
+  s1_7 s1_6 s1_5 s1_4 s1_3 s1_2 s1_1 s1_0 s0_7 s0_6 s0_5 s0_4 s0_3 s0_2 s0_1 s0_0
+  prbs_above_d prbs_below_d above1_d above0_d valid1_d valid0_d done1_d done0_d] correlator
.model correlator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/khalba_testmode_short.vvp"]

adrive [prbs_above_d prbs_below_d] [prbs_above prbs_below] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

aresult [e1_3 e1_2 e1_1 e1_0 e0_3 e0_2 e0_1 e0_0
+ s1_7 s1_6 s1_5 s1_4 s1_3 s1_2 s1_1 s1_0 s0_7 s0_6 s0_5 s0_4 s0_3 s0_2 s0_1 s0_0
+ above1_d above0_d valid1_d valid0_d done1_d done0_d]
+ [ea1_3 ea1_2 ea1_1 ea1_0 ea0_3 ea0_2 ea0_1 ea0_0
+ sa1_7 sa1_6 sa1_5 sa1_4 sa1_3 sa1_2 sa1_1 sa1_0 sa0_7 sa0_6 sa0_5 sa0_4 sa0_3 sa0_2 sa0_1 sa0_0
+ above1 above0 valid1 valid0 done1 done0] drive_bridge

.control
set num_threads=1
save v(sa1_7) v(sa1_6) v(sa1_5) v(sa1_4) v(sa1_3) v(sa1_2) v(sa1_1) v(sa1_0)
save v(sa0_7) v(sa0_6) v(sa0_5) v(sa0_4) v(sa0_3) v(sa0_2) v(sa0_1) v(sa0_0)
save v(ea1_3) v(ea1_2) v(ea1_1) v(ea1_0) v(ea0_3) v(ea0_2) v(ea0_1) v(ea0_0)
save v(above1) v(above0) v(valid1) v(valid0) v(done1) v(done0)
save v(xabove.sense_p) v(xabove.sense_n) v(xbelow.sense_p) v(xbelow.sense_n)
save v(xabove.dac_d) v(xbelow.dac_d) v(xabove.clkc) v(xbelow.clkc)
* The open loop's fastest response is the sense stage at four times Rf, so
* a 4 ns step limit reads the same sums and steps as 2 ns in a third less time.
tran 1n $&tstop 0 4n

* final levels for the post-processor
echo "vdd $&supply" > testmode.levels
foreach name above1 above0 valid1 valid0 done1 done0 ea1_3 ea1_2 ea1_1 ea1_0 ea0_3 ea0_2 ea0_1 ea0_0 sa1_7 sa1_6 sa1_5 sa1_4 sa1_3 sa1_2 sa1_1 sa1_0 sa0_7 sa0_6 sa0_5 sa0_4 sa0_3 sa0_2 sa0_1 sa0_0
  let level = v($name)[length(v($name)) - 1]
  echo "$name $&level" >> testmode.levels
end

* sense outputs, DAC drive and comparator clock for the post-processor
let sense_above = v(xabove.sense_p) - v(xabove.sense_n)
let sense_below = v(xbelow.sense_p) - v(xbelow.sense_n)
let d_above = v(xabove.dac_d)
let d_below = v(xbelow.dac_d)
let clkc_above = v(xabove.clkc)
let clkc_below = v(xbelow.clkc)
linearize sense_above sense_below d_above d_below clkc_above clkc_below
set wr_singlescale
set wr_vecnames
wrdata testmode.txt sense_above sense_below d_above d_below clkc_above clkc_below
.endc

.end
