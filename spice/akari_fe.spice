* akari front-end channel
.subckt akari_fe in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d
+ pd_d flag_d vdd vdd_dig vss

* BIAS
xbias ibias ib_ota ib_hbt ib_cmp pd_h vdd vss bias_gen

* INPUT STAGE, OTA AND FEEDBACK BANK
xhbt in_strap col varr vss_strap hbt_stage
* Magic extracts no resistance in the wires to an npn13G2, so the array's
* emitter and base straps stand in as their effective series resistance, the
* figures that layout/hbt_stage.tcl prints from its geometry.
rstrap_in in in_strap 0.0441
rstrap_vss vss_strap vss 0.0470
xref col cref vpark rst_h ib_hbt in pd_h varr vdd vss hbt_bias
xota col cref outp outn ib_ota pd_h vdd vss ota_fc
xbank outp in vpark code_h3 code_h2 code_h1 code_h0 rst_h vdd vss cf_bank

* TEST CHARGE AND OVERSHOOT FLAG
xinj in inj_h vtest vdd vss injector
xcmp outn clr_h cmp_en_h code_h3 code_h2 code_h1 code_h0 flag_h ib_cmp vdd vss cmp_os

* LOGIC INTERFACE
xbuf3 code_b3 code_d3 vdd_dig vss sg13g2_buf_1
xbuf2 code_b2 code_d2 vdd_dig vss sg13g2_buf_1
xbuf1 code_b1 code_d1 vdd_dig vss sg13g2_buf_1
xbuf0 code_b0 code_d0 vdd_dig vss sg13g2_buf_1
xbufi inj_b inj_d vdd_dig vss sg13g2_buf_1
xbufc clr_b clr_d vdd_dig vss sg13g2_buf_1
xbufr rst_b rst_d vdd_dig vss sg13g2_buf_1
xbufe cmp_en_b cmp_en_d vdd_dig vss sg13g2_buf_1
xbufp pd_b pd_d vdd_dig vss sg13g2_buf_1
xup3 code_b3 code_h3 vdd vdd_dig vss lvl_up
xup2 code_b2 code_h2 vdd vdd_dig vss lvl_up
xup1 code_b1 code_h1 vdd vdd_dig vss lvl_up
xup0 code_b0 code_h0 vdd vdd_dig vss lvl_up
xupi inj_b inj_h vdd vdd_dig vss lvl_up
xupc clr_b clr_h vdd vdd_dig vss lvl_up
xupr rst_b rst_h vdd vdd_dig vss lvl_up
xupe cmp_en_b cmp_en_h vdd vdd_dig vss lvl_up
xupp pd_b pd_h vdd vdd_dig vss lvl_up
xdn flag_h flag_b vdd vdd_dig vss lvl_dn
xbuff flag_d flag_b vdd_dig vss sg13g2_buf_1
.ends akari_fe
