* tutti-pilot filter core: both integrators, the mirrors and the capacitor array

.include tutti_lossy.spice
.include tutti_lossless.spice
.include tutti_mirrors.spice
.include tutti_caps.spice

.subckt tutti_core vdd vss vbn vbp vcg vbx iin vpd ibp ilp d2 d2f g3
XLOSSY vdd vss vbp vbx iin d2 ibp vpd tutti_lossy
XLOSSLESS vdd vss vbn d2 d2f x2 g3 tutti_lossless
XMIRRORS vdd vss vbp vbx vcg iin x2 ilp tutti_mirrors
XCAPS iin x2 vss tutti_caps
.ends tutti_core
