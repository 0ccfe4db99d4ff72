* whole circuit in the tuned bench fixture: pin code 4, 2.5 uA, refclk through 1 kohm
.include @ROOT@/spice/tutti_pilot.spice
.include @ROOT@/benches/supply.inc
.include @ROOT@/benches/pins.inc
.include @ROOT@/benches/loads.inc

* tuning logic, the Verilator build of make tune
.model tutti_tune_logic d_cosim simulation="@ROOT@/build/tune/tutti_tune_cosim.so"

* photodiode
IPD vpd iin DC 2.5u
CPD vpd iin 2p
RPD vpd iin 10Meg
