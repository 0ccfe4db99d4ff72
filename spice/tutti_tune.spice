* tutti_tune: Verilator build of rtl/tutti_tune.sv in d_cosim, with its bridges
* The including deck defines the library, built by make tune, outside every subcircuit:
*   .model tutti_tune_logic d_cosim simulation="$ROOT/build/tune/tutti_tune_cosim.so"
* signoff puts the project root in place of $ROOT in a deck and the files it includes, but not
* in a listed cell's own file, which is why the model line cannot sit here.

.subckt tutti_tune vdd vss refclk tune_en alive trim0 trim1 trim2 fast slow room cal win rst strobe
+ code0 code1 code2 code3 code4 code5 code6 active locked

* inputs, switching at 30% and 70% of vdd
AIN [%vd(room vss) %vd(slow vss) %vd(fast vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ %vd(alive vss) %vd(tune_en vss) %vd(refclk vss)]
+ [d_room d_slow d_fast d_trim2 d_trim1 d_trim0 d_alive d_tune_en d_refclk] tune_in
.model tune_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* logic, each vector's bits most significant first
ALOGIC [d_room d_slow d_fast d_trim2 d_trim1 d_trim0 d_alive d_tune_en d_refclk]
+ [d_locked d_active d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe d_rst d_win d_cal]
+ tutti_tune_logic

* outputs driven like x1 cells, 0.5 ns edges behind 5 kohm
AOUT [d_locked d_active d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe d_rst d_win d_cal]
+ [%vd(locked_drive vss) %vd(active_drive vss) %vd(code6_drive vss) %vd(code5_drive vss)
+ %vd(code4_drive vss) %vd(code3_drive vss) %vd(code2_drive vss) %vd(code1_drive vss)
+ %vd(code0_drive vss) %vd(strobe_drive vss) %vd(rst_drive vss) %vd(win_drive vss) %vd(cal_drive vss)]
+ tune_out
.model tune_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
RCAL cal_drive cal 5k
RWIN win_drive win 5k
RRST rst_drive rst 5k
RSTROBE strobe_drive strobe 5k
RCODE0 code0_drive code0 5k
RCODE1 code1_drive code1 5k
RCODE2 code2_drive code2 5k
RCODE3 code3_drive code3 5k
RCODE4 code4_drive code4 5k
RCODE5 code5_drive code5 5k
RCODE6 code6_drive code6 5k
RACTIVE active_drive active 5k
RLOCKED locked_drive locked 5k
.ends tutti_tune
