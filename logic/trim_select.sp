* tutti-pilot trim decoder in Icarus driving the biquad model, one code a slot
.include "@HEADER@"
.include "@LOADS@"

* trim pins, one code a slot with 1 ns edges, through 1 kohm into eight cell inputs
@TRIM_SOURCES@
@TRIM_LOADS@

* decoder in Icarus
* d_cosim takes the bits of a vector port most significant first, so each list runs from the top bit down.
ATRIM [trim2 trim1 trim0] [d_trim2 d_trim1 d_trim0] trim_adc
.model trim_adc adc_bridge in_low=0.54 in_high=1.26
ADEC [d_trim2 d_trim1 d_trim0] [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] trim_decoder
.model trim_decoder d_cosim simulation="ivlng" sim_args=["@DECODER@"]
ASEL [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] [drv7 drv6 drv5 drv4 drv3 drv2 drv1 drv0] sel_dac
.model sel_dac dac_bridge out_low=0 out_high=1.8 t_rise=@SELECT_EDGE@ t_fall=@SELECT_EDGE@

* select outputs into the gates of the ladder switches
@SELECT_LOADS@

* photodiode, lit once the first code has reached the model
* With no select high the model has no bias, and 2.5 uA would lift iin to tens of volts.
VSS vss 0 0
IPD vpd iin PWL(0 0 100n 0 600n 2.5u)
CPD vpd iin 2p
RPD vpd iin 10Meg

N1 iin vpd ilp ibp vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tutti_model
.model tutti_model tutti_biquad

.control
pre_osdi @MODEL@
set num_threads=1
save v(trim0) v(trim1) v(trim2) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
tran @STEP@ @STOP@

* select levels late in each slot
@SAMPLES@
.endc
.end
