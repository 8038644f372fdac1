KHALBA model parameters, bridge residual capacitance over trim codes
* ------------------------------------------------------------------------------
* bridge.sp  --  residual C0 against the Cc array, every code
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code = 0

* ------------------------------------------------------------------------------
* Supply, trim and drive
* ------------------------------------------------------------------------------

vdd    vdd   0 {vdd}

vtrim3 trim3 0 {vdd * floor(code/8)}
vtrim2 trim2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd * (code - 2*floor(code/2))}

* dp and dn around mid-rail, opposite in AC for the differential run
vdp    dp    0 dc {vdd/2} ac 1
vdn    dn    0 dc {vdd/2} ac 1 180

* sense pins held at mid-rail; each source reads the current into its pin
vsp    sp    0 {vdd/2}
vsn    sn    0 {vdd/2}

* ------------------------------------------------------------------------------
* Bridge and part, motional arm open
* ------------------------------------------------------------------------------

xbridge vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array

rm      dp    mems1 5e12
lm      mems1 mems2 0.358
cm      mems2 sp    17.7f
c0      dp    sp    2p
cpad_dp dp    0     1p
cpad_sp sp    0     1p

.control
set num_threads=1
set numdgt=15
let omega = 2*pi*2.5e6

* differential then common-mode drive at each code
let code = 0
while code < 16
  alterparam code = $&code
  set index = "$&code"
  reset
  ac lin 1 2.5meg 2.5meg
  let brg_diff_$index = imag(i(vsp) - i(vsn)) / const.omega
  print brg_diff_$index
  alter @vdn[acphase] = 0
  ac lin 1 2.5meg 2.5meg
  let brg_cm_$index = imag(i(vsp) - i(vsn)) / const.omega
  print brg_cm_$index
  alter @vdn[acphase] = 180
  let code = code + 1
end
.endc

.end
