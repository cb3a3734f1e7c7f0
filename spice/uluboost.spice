* ============================================================================
* uluboost.spice  top level of the uluboost boost converter
* ============================================================================

.subckt uluboost VOUT VDD VSS PGND LX VIN CLK NON EN RST_N LOCK
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* controller and bias
xctrl CLK RST_N EN ready cmp_hi cmp_valid CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ sw6 sw5 sw4 sw3 sw2 sw1 sw0 run bias_en LOCK VDD VSS ulb_ctrl
xbias bias_en ready ibd ibt VDD VSS ulb_bias

* cycle timing
xseq NON run pg cmp_valid non_g noff pgok strobe clear damp act VDD VSS ulb_seq

* nFET path
xnsw non_g pgok ng LX PGND VDD VSS ulb_nsw

* dead time, on-time and pFET path
xdly noff sw6 sw5 sw4 sw3 sw2 sw1 sw0 toff run act ibd pon pdrv VDD VSS ulb_dly
xtmr pon act CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ibt toff VDD VSS ulb_tmr
xpsw pdrv pg LX VOUT VSS ulb_psw

* decision and damping
xcmp LX VOUT strobe clear cmp_hi cmp_valid VDD VSS ulb_cmp
xdamp damp LX VIN VDD VSS ulb_damp

.ends uluboost
