* tutti-pilot tuning loop: tutti_tune and tutti_trim in Icarus around the biquad model as replica
.param vdd=@SUPPLY@

* pins: bias alive, tune_en, trim code, headroom left
VALIVE alive 0 PWL(@ALIVE@)
VEN tune_en 0 PWL(@TUNE_EN@)
VT0 trim0 0 @TRIM0@
VT1 trim1 0 @TRIM1@
VT2 trim2 0 @TRIM2@
VROOM room 0 {vdd}

* logic in Icarus, refclk inside
* d_cosim takes the bits of a vector port most significant first, so each list runs from the top bit down.
* The 50 ns output delay stays above the largest time step, so that an output never falls inside a
* step that Icarus has already run past.
AIN [%vd(room 0) %vd(trim2 0) %vd(trim1 0) %vd(trim0 0) %vd(alive 0) %vd(tune_en 0)]
+ [d_room d_trim2 d_trim1 d_trim0 d_alive d_tune_en] loop_in
.model loop_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
ALOGIC [d_room d_slow d_fast d_trim2 d_trim1 d_trim0 d_alive d_tune_en]
+ [d_locked d_active d_tcode6 d_tcode5 d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0 d_strobe d_rst d_win d_cal]
+ loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["@LOGIC@"] delay=@DELAY@
AOUT [d_locked d_active d_tcode6 d_tcode5 d_tcode4 d_tcode3 d_tcode2 d_tcode1 d_tcode0 d_strobe d_rst d_win d_cal]
+ [locked_drive active_drive tcode6_drive tcode5_drive tcode4_drive tcode3_drive tcode2_drive tcode1_drive
+ tcode0_drive strobe_drive rst_drive win_drive cal_drive] loop_out
.model loop_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* outputs like x1 cells
@OUTPUT_LOADS@

* replica: the biquad model, its code pins on tcode
* The replica's current steering is stood in for by a B-source of 0 to 2 I_C that follows cal, at
* full scale for the model (I_C = 2.5 uA). VDRIFT lifts code0 to move the replica's f0 by whole codes.
BCAL vpd iin I = {2*@IC@} * max(0, min(1, v(cal) / {vdd}))
VDRIFT replica_code0 tcode0 PWL(@DRIFT@)
NREPLICA iin vpd lpr bp 0 replica_code0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_model
.model tutti_model tutti_biquad @MODEL_PARAMS@
VLPR lpr 0 1.2
VBP bp 0 1.2

* correlator stand-in: lpr - I_C steered by win into A and B, held by strobe, cleared by rst
* Weights follow the logic levels linearly, so that the integrators switch over the bridges' edges
* and not in a step.
BA 0 inta I = v(win) / {vdd} * (1 - v(strobe) / {vdd}) * (1 - v(rst) / {vdd}) * (-i(VLPR) - @IC@)
BB 0 intb I = (1 - v(win) / {vdd}) * (1 - v(strobe) / {vdd}) * (1 - v(rst) / {vdd}) * (-i(VLPR) - @IC@)
CA inta 0 @INTEGRATOR@
CB intb 0 @INTEGRATOR@
RLA inta 0 1T
RLB intb 0 1T
BRA inta 0 I = v(inta) * v(rst) / {vdd} / 1k
BRB intb 0 I = v(intb) * v(rst) / {vdd} / 1k

* latches: fast above +threshold and slow below -threshold while strobe is high
BOVER over 0 V = v(inta) - v(intb)
BUNDER under 0 V = v(intb) - v(inta)
ACOMPARE [over under] [d_over d_under] compare
.model compare adc_bridge in_low=@THRESHOLD_LOW@ in_high=@THRESHOLD_HIGH@
AFAST [d_over d_strobe] d_fast latch
ASLOW [d_under d_strobe] d_slow latch
.model latch d_and

.control
pre_osdi @MODEL@
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVED@
tran @STEP@ @STOP@
linearize
wrdata @TABLE@ @SAVED@
.endc
.end
