* pin mode: refclk and tune_en held low through 1 kohm, logic outputs into pad loads
VREF refclk_src 0 0
RREF refclk_src refclk 1k
VTEN tune_en_src 0 0
RTEN tune_en_src tune_en 1k
CLOCKED locked 0 10f
CTC0 tcode0 0 10f
CTC1 tcode1 0 10f
CTC2 tcode2 0 10f
CTC3 tcode3 0 10f
CTC4 tcode4 0 10f
CTC5 tcode5 0 10f
CTC6 tcode6 0 10f

* tuning logic, the Verilator build of make tune; signoff puts the project root in place of $ROOT
.model tutti_tune_logic d_cosim simulation="$ROOT/build/tune/tutti_tune_cosim.so"
