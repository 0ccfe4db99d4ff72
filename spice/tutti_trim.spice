* tutti_trim: generated file, do not edit
* Built from rtl/tutti_trim.sv through synth/tutti_trim.ys with
*   yosys -q -s synth/tutti_trim.ys
*   python3 tools/verilog_to_spice.py build/trim/tutti_trim.v spice/tutti_trim.spice

.subckt tutti_trim vdd vss trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 active tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 col0 col1 col2 col3 col4 col5 col6 col7
X_11_ active code2 vss vss vdd vdd tcode2 sky130_fd_sc_hd__and2_0
X_12_ active code0 vss vss vdd vdd _00_ sky130_fd_sc_hd__nand2_1
X_13_ _00_ vss vss vdd vdd tcode0 sky130_fd_sc_hd__clkinv_1
X_14_ active code1 vss vss vdd vdd _01_ sky130_fd_sc_hd__nand2_1
X_15_ _01_ vss vss vdd vdd tcode1 sky130_fd_sc_hd__clkinv_1
X_16_ tcode2 tcode0 tcode1 vss vss vdd vdd col0 sky130_fd_sc_hd__nor3_1
X_17_ code2 code0 _01_ vss vss vdd vdd col2 sky130_fd_sc_hd__nor3_1
X_18_ code2 code1 _00_ vss vss vdd vdd col1 sky130_fd_sc_hd__nor3_1
X_19_ tcode2 _00_ _01_ vss vss vdd vdd col4 sky130_fd_sc_hd__and3_1
X_20_ code6 active vss vss vdd vdd _02_ sky130_fd_sc_hd__nand2b_1
X_21_ trim1 trim2 active vss vss vdd vdd _03_ sky130_fd_sc_hd__a21o_1
X_22_ _02_ _03_ vss vss vdd vdd tcode6 sky130_fd_sc_hd__and2_0
X_23_ trim1 trim2 vss vss vdd vdd _04_ sky130_fd_sc_hd__nor2_1
X_24_ active code5 vss vss vdd vdd _05_ sky130_fd_sc_hd__nand2_1
X_25_ _03_ _04_ _05_ vss vss vdd vdd _06_ sky130_fd_sc_hd__o21a_1
X_26_ _06_ vss vss vdd vdd tcode5 sky130_fd_sc_hd__clkinv_1
X_27_ active code4 vss vss vdd vdd _07_ sky130_fd_sc_hd__nand2_1
X_28_ trim1 active _07_ vss vss vdd vdd _08_ sky130_fd_sc_hd__o21a_1
X_29_ _08_ vss vss vdd vdd tcode4 sky130_fd_sc_hd__clkinv_1
X_30_ trim0 code3 active vss vss vdd vdd _09_ sky130_fd_sc_hd__mux2i_1
X_31_ _09_ vss vss vdd vdd tcode3 sky130_fd_sc_hd__clkinv_1
X_32_ tcode6 _06_ tcode4 _09_ vss vss vdd vdd row5 sky130_fd_sc_hd__nor4_1
X_33_ _02_ _03_ _05_ vss vss vdd vdd _10_ sky130_fd_sc_hd__nand3_1
X_34_ _08_ _09_ _10_ vss vss vdd vdd row11 sky130_fd_sc_hd__nor3_1
X_35_ tcode4 tcode3 _10_ vss vss vdd vdd row8 sky130_fd_sc_hd__nor3_1
X_36_ tcode6 tcode5 tcode4 tcode3 vss vss vdd vdd row0 sky130_fd_sc_hd__nor4_1
X_37_ tcode6 tcode5 _08_ tcode3 vss vss vdd vdd row2 sky130_fd_sc_hd__nor4_1
X_38_ tcode6 _06_ tcode4 tcode3 vss vss vdd vdd row4 sky130_fd_sc_hd__nor4_1
X_39_ tcode6 _06_ _08_ tcode3 vss vss vdd vdd row6 sky130_fd_sc_hd__nor4_1
X_40_ _08_ tcode3 _10_ vss vss vdd vdd row10 sky130_fd_sc_hd__nor3_1
X_41_ tcode6 tcode5 tcode4 _09_ vss vss vdd vdd row1 sky130_fd_sc_hd__nor4_1
X_42_ tcode6 tcode5 _08_ _09_ vss vss vdd vdd row3 sky130_fd_sc_hd__nor4_1
X_43_ tcode6 _06_ _08_ _09_ vss vss vdd vdd row7 sky130_fd_sc_hd__nor4_1
X_44_ tcode4 _09_ _10_ vss vss vdd vdd row9 sky130_fd_sc_hd__nor3_1
X_45_ code2 code1 tcode0 vss vss vdd vdd col7 sky130_fd_sc_hd__and3_1
X_46_ code1 _00_ code2 vss vss vdd vdd col5 sky130_fd_sc_hd__nor3b_1
X_47_ _00_ code2 code1 vss vss vdd vdd col3 sky130_fd_sc_hd__nor3b_1
X_48_ code0 _01_ code2 vss vss vdd vdd col6 sky130_fd_sc_hd__nor3b_1

* Wire-load estimate, 1 fF plus 0.5 fF per fanout pin
Cw_tcode0 tcode0 vss 2f
Cw_tcode1 tcode1 vss 1.5f
Cw_tcode2 tcode2 vss 2f
Cw_tcode3 tcode3 vss 4f
Cw_tcode4 tcode4 vss 4f
Cw_tcode5 tcode5 vss 3f
Cw_tcode6 tcode6 vss 5f
Cw_row0 row0 vss 1f
Cw_row1 row1 vss 1f
Cw_row2 row2 vss 1f
Cw_row3 row3 vss 1f
Cw_row4 row4 vss 1f
Cw_row5 row5 vss 1f
Cw_row6 row6 vss 1f
Cw_row7 row7 vss 1f
Cw_row8 row8 vss 1f
Cw_row9 row9 vss 1f
Cw_row10 row10 vss 1f
Cw_row11 row11 vss 1f
Cw_col0 col0 vss 1f
Cw_col1 col1 vss 1f
Cw_col2 col2 vss 1f
Cw_col3 col3 vss 1f
Cw_col4 col4 vss 1f
Cw_col5 col5 vss 1f
Cw_col6 col6 vss 1f
Cw_col7 col7 vss 1f
Cw__00_ _00_ vss 3.5f
Cw__01_ _01_ vss 3f
Cw__02_ _02_ vss 2f
Cw__03_ _03_ vss 2.5f
Cw__04_ _04_ vss 1.5f
Cw__05_ _05_ vss 2f
Cw__06_ _06_ vss 3.5f
Cw__07_ _07_ vss 1.5f
Cw__08_ _08_ vss 4.5f
Cw__09_ _09_ vss 4.5f
Cw__10_ _10_ vss 3f
.ends
