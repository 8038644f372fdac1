* ------------------------------------------------------------------------------
* sense_loop.inc  --  sense amplifier testbench circuit and its loop gains
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}

* block supply ammeter
vblock vdd vdd_sense 0

iref       vdd ibias       10u
xbias      vdd 0 ibias vbp vcm khalba_bias
iref_probe vdd ibias_probe 10u
xbias_probe vdd 0 ibias_probe vbp_probe vcm_probe khalba_bias

vtest       test_en    0 0
vtest_probe test_probe 0 0

* bridge trim, code 5 (0101), Cc 5 % below C0 at tt
vtrim3 trim3 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 {vdd}

* ------------------------------------------------------------------------------
* Sense amplifier
* ------------------------------------------------------------------------------

* fbp, fbn and the CMFB ports are joined as in the modulator
xsense vdd_sense 0 ibias vcm test_en sp sn outp outn outp outn tail_control tail_control
+      khalba_sense

* transimpedance stimulus
iin 0 sp dc 0 ac 0

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------

* A second copy with both loops opened between the block's own ports.
xsense_probe vdd 0 ibias_probe vcm_probe test_probe sp_probe sn_probe outp_probe outn_probe
+            fbp fbn tail_drive tail_gate khalba_sense

* differential Tian probe
vinject_p fbp outp_probe dc 0 ac 0
iinject_p 0 fbp          dc 0 ac 0
vinject_n fbn outn_probe dc 0 ac 0
iinject_n 0 fbn          dc 0 ac 0

* common-mode Tian probe
vinject_cm tail_gate tail_drive dc 0 ac 0
iinject_cm 0 tail_gate          dc 0 ac 0

* ------------------------------------------------------------------------------
* Drive side: driver, DAC and switch drivers
* ------------------------------------------------------------------------------

* driver inputs at mid-rail, 1 kohm a leg
vmid       mid       0 {vdd/2}
rsource_p  mid       drive_inp 1k
rsource_n  mid       drive_inn 1k

xdriver vdd 0 ibias vbp vcm drive_inp drive_inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xdac    vdd 0 ibias vbp dac_d dac_db sump sumn khalba_dac

* The bit goes from 0 to 1 at 3.5 us, so dp and dn each move about 0.5 V, the
* full DAC swing. A 1-bit DAC has no rest state to step from.
vbit       bit       0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0)
vbit_b     bit_b     0 pwl(0 0     3.5u 0     3.501u {vdd})
xinvert_d  bit   0 0 vdd vdd dac_d  sky130_fd_sc_hd__clkinv_2
xinvert_db bit_b 0 0 vdd vdd dac_db sky130_fd_sc_hd__clkinv_1

* ------------------------------------------------------------------------------
* Resonator, bridge and pads
* ------------------------------------------------------------------------------

* resonator
c0       dp       sp       2p
rmotion  dp       motion_a 5k
lmotion  motion_a motion_b 0.358
cmotion  motion_b sp       17.7f

* bridge, with its own 1 pF balance on dn and sn
xbridge vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array

* pads
cpad_dp  dp 0 1p
cpad_sp  sp 0 1p

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

* 8 MHz clock with 1 ns edges, delayed and buffered as in the retime block.
* It starts at 2 us to save run time, and a rising edge falls exactly on the
* DAC step at 3.5 us.
vclock     clock  0      pulse(0 {vdd} 2u 1n 1n 61.5n 125n)
xclk_delay clock  0 0 vdd vdd clkdel sky130_fd_sc_hd__clkdlybuf4s25_1
xclk_buf   clkdel 0 0 vdd vdd clkc   sky130_fd_sc_hd__clkbuf_2
xcomparator vdd 0 clkc outp outn vcm vcm comp comp_b khalba_comparator
ccomp   comp   0 10f
ccomp_b comp_b 0 10f

* ------------------------------------------------------------------------------
* Top-level wire loads
* ------------------------------------------------------------------------------

cw_sump   sump   0 30f
cw_sumn   sumn   0 30f
cw_dac_d  dac_d  0 20f
cw_dac_db dac_db 0 20f
cw_outp   outp   0 40f
cw_outn   outn   0 40f
cw_clkc   clkc   0 30f

* ------------------------------------------------------------------------------
* Loads of the probe copy
* ------------------------------------------------------------------------------

* drive side, bit held at 0 as in the main copy before the step
rsource_p_probe mid drive_inp_probe 1k
rsource_n_probe mid drive_inn_probe 1k
xdriver_probe vdd 0 ibias_probe vbp_probe vcm_probe drive_inp_probe drive_inn_probe
+             sump_probe sumn_probe sump_probe sumn_probe cmfb_probe cmfb_probe dp_probe dn_probe
+             khalba_driver
xdac_probe    vdd 0 ibias_probe vbp_probe dac_d_probe dac_db_probe sump_probe sumn_probe
+             khalba_dac
vhold_d  dac_d_probe  0 0
vhold_db dac_db_probe 0 {vdd}

* resonator, bridge and pads
c0_probe      dp_probe       sp_probe       2p
rmotion_probe dp_probe       motion_a_probe 5k
lmotion_probe motion_a_probe motion_b_probe 0.358
cmotion_probe motion_b_probe sp_probe       17.7f
xbridge_probe vdd 0 dp_probe dn_probe sp_probe sn_probe trim3 trim2 trim1 trim0 khalba_cc_array
cpad_dp_probe dp_probe 0 1p
cpad_sp_probe sp_probe 0 1p

* comparator, held in precharge, which is its state in the operating point
* of the main copy too
xcomparator_probe vdd 0 0 outp_probe outn_probe vcm_probe vcm_probe comp_probe comp_b_probe khalba_comparator

* wire loads
cw_sump_probe sump_probe 0 30f
cw_sumn_probe sumn_probe 0 30f
cw_outp_probe outp_probe 0 40f
cw_outn_probe outn_probe 0 40f

* No node sets. Mid-rail ones on the sense nodes sent the drawn amplifier to
* ngspice's transient operating point, which left its outputs 4 mV apart at
* tt. ngspice reaches the true operating point by gmin stepping alone at tt,
* ss_cold and ff_hot.

.control
set num_threads=1
save v(fbp) v(fbn) i(vinject_p) i(vinject_n) v(tail_gate) i(vinject_cm)

* ------------------------------------------------------------------------------
* Differential loop gain, normal mode
* ------------------------------------------------------------------------------

alter vinject_p acmag=0.5
alter vinject_n acmag=0.5
alter vinject_n acphase=180
ac dec 20 10k 1g
let v_run1 = v(fbp) - v(fbn)
let i_run1 = (i(vinject_p) - i(vinject_n))/2
set first_run = $curplot
alter vinject_p acmag=0
alter vinject_n acmag=0
alter iinject_p acmag=1
alter iinject_n acmag=1
alter iinject_n acphase=180
ac dec 20 10k 1g
let v_run2 = v(fbp) - v(fbn)
let i_run2 = (i(vinject_p) - i(vinject_n))/2
let tian = 2*({$first_run}.i_run1*v_run2 - {$first_run}.v_run1*i_run2)
+          + {$first_run}.v_run1 + i_run2
let loop = -1/(1 - 1/tian)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac f_unity when loop_db=0 fall=last
meas ac ph_unity find loop_deg at=f_unity
let ph_unity = ph_unity - 360*floor((loop_deg[0] + 180)/360)
let pm_deg = 180 + ph_unity
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
wrdata sense_loop_gain.txt loop_db loop_deg
let f_unity_mhz = f_unity/1e6
echo "f_unity_mhz = $&f_unity_mhz"
echo "pm_deg = $&pm_deg"
alter iinject_p acmag=0
alter iinject_n acmag=0

* ------------------------------------------------------------------------------
* Common-mode loop gain
* ------------------------------------------------------------------------------

alter vinject_cm acmag=1
ac dec 20 10k 1g
let v_run1 = v(tail_gate)
let i_run1 = i(vinject_cm)
set first_run = $curplot
alter vinject_cm acmag=0
alter iinject_cm acmag=1
ac dec 20 10k 1g
let v_run2 = v(tail_gate)
let i_run2 = i(vinject_cm)
let tian = 2*({$first_run}.i_run1*v_run2 - {$first_run}.v_run1*i_run2)
+          + {$first_run}.v_run1 + i_run2
let loop = -1/(1 - 1/tian)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac f_unity when loop_db=0 fall=last
meas ac ph_unity find loop_deg at=f_unity
let ph_unity = ph_unity - 360*floor((loop_deg[0] + 180)/360)
let cm_pm_deg = 180 + ph_unity
let cm_pm_deg = cm_pm_deg - 360*floor((cm_pm_deg + 180)/360)
let cm_f_unity_mhz = f_unity/1e6
echo "cm_f_unity_mhz = $&cm_f_unity_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
alter iinject_cm acmag=0
.endc
