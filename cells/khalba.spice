* ------------------------------------------------------------------------------
* khalba.spice  --  band-pass modulator top level
* ------------------------------------------------------------------------------

.subckt khalba vdd vss inp inn ibias clk dp sp trim3 trim2 trim1 trim0 test_en rst_n prbs comp bit

* bias
xbias vdd vss ibias vbp vcm khalba_bias

* drive side
* the driver's loop-break ports are joined here
xdriver vdd vss ibias vbp vcm inp inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xdac vdd vss ibias vbp dac_d dac_db sump sumn khalba_dac

* cancellation bridge
xbridge vdd vss dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array

* sense and decision
* the sense stage's loop-break ports are joined here
xsense vdd vss ibias vcm test_en sp sn sense_p sense_n sense_p sense_n sense_tail sense_tail khalba_sense
xcomparator vdd vss clkc sense_p sense_n auxp auxn comp comp_b khalba_comparator
xdcloop vdd vss ibias rst_n dac_d dac_db test_en auxp auxn khalba_dc_loop
xretime vdd vss clk rst_n test_en comp prbs bit dac_d dac_db clkc khalba_retime

* wire loads
cw_sump sump vss 30f
cw_sumn sumn vss 30f
cw_sense_p sense_p vss 40f
cw_sense_n sense_n vss 40f
cw_dac_d dac_d vss 20f
cw_dac_db dac_db vss 20f
cw_clkc clkc vss 30f
cw_comp comp vss 20f

.ends
