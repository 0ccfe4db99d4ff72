* tutti_trim: generated file, do not edit
* Built from rtl/tutti_trim.sv through synth/tutti_trim.ys with
*   yosys -q -s synth/tutti_trim.ys
*   python3 tools/verilog_to_spice.py build/trim/tutti_trim.v spice/tutti_trim.spice

.subckt tutti_trim vdd vss trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 active tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
X_11_ active code3 vss vss vdd vdd _00_ sky130_fd_sc_hd__nand2_1
X_12_ _00_ vss vss vdd vdd tcode3 sky130_fd_sc_hd__clkinv_1
X_13_ active code0 vss vss vdd vdd _01_ sky130_fd_sc_hd__nand2_1
X_14_ _01_ vss vss vdd vdd tcode0 sky130_fd_sc_hd__clkinv_1
X_15_ code1 code2 _00_ _01_ vss vss vdd vdd col9 sky130_fd_sc_hd__nor4_1
X_16_ active code1 vss vss vdd vdd _02_ sky130_fd_sc_hd__nand2_1
X_17_ _02_ vss vss vdd vdd tcode1 sky130_fd_sc_hd__clkinv_1
X_18_ active code0 code1 vss vss vdd vdd _03_ sky130_fd_sc_hd__nand3_1
X_19_ active code0 code1 code2 vss vss vdd vdd _04_ sky130_fd_sc_hd__nand4_1
X_20_ _00_ _04_ vss vss vdd vdd col15 sky130_fd_sc_hd__nor2_1
X_21_ code2 _00_ _03_ vss vss vdd vdd col11 sky130_fd_sc_hd__nor3_1
X_22_ code0 code2 _00_ _02_ vss vss vdd vdd col10 sky130_fd_sc_hd__nor4_1
X_23_ active code2 vss vss vdd vdd tcode2 sky130_fd_sc_hd__and2_0
X_24_ code0 code1 active vss vss vdd vdd _05_ sky130_fd_sc_hd__o21ai_0
X_25_ code3 tcode2 _05_ vss vss vdd vdd col12 sky130_fd_sc_hd__and3_1
X_26_ tcode3 tcode2 _05_ vss vss vdd vdd col0 sky130_fd_sc_hd__nor3b_1
X_27_ code0 code2 tcode3 _02_ vss vss vdd vdd col2 sky130_fd_sc_hd__nor4_1
X_28_ code3 tcode2 _05_ vss vss vdd vdd col4 sky130_fd_sc_hd__and3b_1
X_29_ code0 code1 code2 active vss vss vdd vdd _06_ sky130_fd_sc_hd__nand4b_1
X_30_ tcode3 _06_ vss vss vdd vdd col6 sky130_fd_sc_hd__nor2_1
X_31_ _00_ tcode2 _05_ vss vss vdd vdd col8 sky130_fd_sc_hd__nor3b_1
X_32_ tcode3 _04_ vss vss vdd vdd col7 sky130_fd_sc_hd__nor2_1
X_33_ code1 code2 active code0 vss vss vdd vdd _07_ sky130_fd_sc_hd__nand4b_1
X_34_ _00_ _07_ vss vss vdd vdd col13 sky130_fd_sc_hd__nor2_1
X_35_ _00_ _06_ vss vss vdd vdd col14 sky130_fd_sc_hd__nor2_1
X_36_ code1 code2 tcode3 _01_ vss vss vdd vdd col1 sky130_fd_sc_hd__nor4_1
X_37_ code2 tcode3 _03_ vss vss vdd vdd col3 sky130_fd_sc_hd__nor3_1
X_38_ tcode3 _07_ vss vss vdd vdd col5 sky130_fd_sc_hd__nor2_1
X_39_ trim2 code6 active vss vss vdd vdd _08_ sky130_fd_sc_hd__mux2i_1
X_40_ _08_ vss vss vdd vdd tcode6 sky130_fd_sc_hd__clkinv_1
X_41_ trim0 code4 active vss vss vdd vdd _09_ sky130_fd_sc_hd__mux2i_1
X_42_ _09_ vss vss vdd vdd tcode4 sky130_fd_sc_hd__clkinv_1
X_43_ trim1 code5 active vss vss vdd vdd _10_ sky130_fd_sc_hd__mux2i_1
X_44_ _10_ vss vss vdd vdd tcode5 sky130_fd_sc_hd__clkinv_1
X_45_ _08_ _09_ _10_ vss vss vdd vdd row7 sky130_fd_sc_hd__nor3_1
X_46_ _08_ _09_ tcode5 vss vss vdd vdd row5 sky130_fd_sc_hd__nor3_1
X_47_ _08_ tcode4 _10_ vss vss vdd vdd row6 sky130_fd_sc_hd__nor3_1
X_48_ tcode6 tcode4 tcode5 vss vss vdd vdd row0 sky130_fd_sc_hd__nor3_1
X_49_ tcode6 tcode4 _10_ vss vss vdd vdd row2 sky130_fd_sc_hd__nor3_1
X_50_ tcode6 _09_ tcode5 vss vss vdd vdd row1 sky130_fd_sc_hd__nor3_1
X_51_ _08_ tcode4 tcode5 vss vss vdd vdd row4 sky130_fd_sc_hd__nor3_1
X_52_ tcode6 _09_ _10_ vss vss vdd vdd row3 sky130_fd_sc_hd__nor3_1

* Wire-load estimate, 1 fF plus 0.5 fF per fanout pin
Cw_tcode0 tcode0 vss 1f
Cw_tcode1 tcode1 vss 1f
Cw_tcode2 tcode2 vss 3f
Cw_tcode3 tcode3 vss 4.5f
Cw_tcode4 tcode4 vss 3f
Cw_tcode5 tcode5 vss 3f
Cw_tcode6 tcode6 vss 3f
Cw_row0 row0 vss 1f
Cw_row1 row1 vss 1f
Cw_row2 row2 vss 1f
Cw_row3 row3 vss 1f
Cw_row4 row4 vss 1f
Cw_row5 row5 vss 1f
Cw_row6 row6 vss 1f
Cw_row7 row7 vss 1f
Cw_col0 col0 vss 1f
Cw_col1 col1 vss 1f
Cw_col2 col2 vss 1f
Cw_col3 col3 vss 1f
Cw_col4 col4 vss 1f
Cw_col5 col5 vss 1f
Cw_col6 col6 vss 1f
Cw_col7 col7 vss 1f
Cw_col8 col8 vss 1f
Cw_col9 col9 vss 1f
Cw_col10 col10 vss 1f
Cw_col11 col11 vss 1f
Cw_col12 col12 vss 1f
Cw_col13 col13 vss 1f
Cw_col14 col14 vss 1f
Cw_col15 col15 vss 1f
Cw__00_ _00_ vss 5f
Cw__01_ _01_ vss 2.5f
Cw__02_ _02_ vss 2.5f
Cw__03_ _03_ vss 2f
Cw__04_ _04_ vss 2f
Cw__05_ _05_ vss 3f
Cw__06_ _06_ vss 2f
Cw__07_ _07_ vss 2f
Cw__08_ _08_ vss 3.5f
Cw__09_ _09_ vss 3.5f
Cw__10_ _10_ vss 3.5f
.ends
