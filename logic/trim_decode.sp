* tutti-pilot code select and ladder decoder in Icarus, one input state a slot
.param vdd=@SUPPLY@

* inputs, one state a slot with 1 ns edges, through 1 kohm into the cell inputs
@INPUT_SOURCES@
@INPUT_LOADS@

* decoder in Icarus
* d_cosim takes the bits of a vector port most significant first, so each list runs from the top bit down.
AIN [@ANALOG_INPUTS@] [@DIGITAL_INPUTS@] select_in
.model select_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
ADECODE [@DIGITAL_INPUTS@] [@DIGITAL_OUTPUTS@] select_logic
.model select_logic d_cosim simulation="ivlng" sim_args=["@DECODER@"]
AOUT [@DIGITAL_OUTPUTS@] [@DRIVES@] select_out
.model select_out dac_bridge out_low=0 out_high={vdd} t_rise=@OUTPUT_EDGE@ t_fall=@OUTPUT_EDGE@

* outputs like x1 cells into the tcode pads and the gates of the ladder switches
@OUTPUT_LOADS@

.control
set num_threads=1
save @SAVED@
tran @STEP@ @STOP@

* levels late in each slot
@SAMPLES@
.endc
.end
