* supply : steady ON pixel beside 31 switching line neighbours and a VDDA droop
* ==========================================================================
* supply_off.sp : steady pixel, 31 line aggressors, 5 % VDDA droop
* ==========================================================================
* Written by study/supply_droop/decks.py from benches/supply.sp. Study
* variant, do not edit.

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* Symbols of 3 ns from t_start. The aggressors toggle every symbol, then hold
* OFF and ON for 60 ns each. VDDA then droops by 5 % with a 1 ns edge inside
* one symbol and recovers 60 ns later with the same edge.
.param t_start   = 10n
.param t_droop   = 170n
.param t_recover = 230n
.param t_stop    = 289n
.param vdda_droop = {vdd*0.95}

.include cells/led_bias.spice
.include cells/led_pixel.spice

* supplies shared by the generator and every pixel
vdda      vdda      0         pwl(0 {vdd} {t_droop} {vdd} {t_droop+1n} {vdda_droop}
+                                 {t_recover} {vdda_droop} {t_recover+1n} {vdd})
vcore     vcore     0         {vcore}
vss       vss       0         0
voff      voff      0         0
iref      vdda      iref      405.8u
* generator enabled: EN at VCORE
xbias vdda vcore vss vcore iref vsource vcasc led_bias

* ---------------------------------------------------------------------------
* Victim: ON, its own COL toggling every 3 ns with ROW_PREV low
* ---------------------------------------------------------------------------
vrow      row       0         0
vrow_prev row_prev  0         0
vcol      col       0         pulse(0 {vcore} {t_start} 50p 50p 2.95n 6n)
xdut vdda vcore vss voff vsource vcasc row row_prev col anode led_pixel
vcath_dut  cath_dut  0  -2.75
vjunc_dut  anode  junc_dut  0
bled_dut   junc_dut  cath_dut  i = 1.941780e-11*(exp(v(junc_dut, cath_dut)/0.297620) - 1)
cled_dut   anode  cath_dut  510.0f

* ---------------------------------------------------------------------------
* Aggressors: ROW low, ROW_PREV high, CTRL = COL, high for OFF
* ---------------------------------------------------------------------------
vagg_row_prev agg_row_prev 0  {vcore}
vagg_col  agg_col   0         pulse(0 {vcore} 13n 50p 50p 2.95n 6n)
vsense_s0 vsource asrc0 0
vsense_c0 vcasc acas0 0
xagg0 vdda vcore vss voff asrc0 acas0 0 agg_row_prev agg_col agg_anode0 led_pixel
vcath_agg0  cath_agg0  0  -2.75
vjunc_agg0  agg_anode0  junc_agg0  0
bled_agg0   junc_agg0  cath_agg0  i = 1.941780e-11*(exp(v(junc_agg0, cath_agg0)/0.297620) - 1)
cled_agg0   agg_anode0  cath_agg0  510.0f

* 30 more aggressors: copies of the real one's line currents
fcopy_s   vsource   0         vsense_s0 30
fcopy_c   vcasc     0         vsense_c0 30

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let ion_op = i(vjunc_dut)*1e6
echo "ion_op_ua = $&ion_op"
tran 10p 289n
wrdata supply.txt i(vjunc_dut) v(vsource) v(vcasc) v(vdda) v(agg_col) v(xdut.a) v(xdut.cl) v(xdut.b) v(xdut.d) i(vsense_s0) i(vsense_c0)
.endc

.end
