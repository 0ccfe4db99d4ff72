* tutti-pilot headroom bench: X2 gain and the worst saturation margin at 2.5 uA, schematic only
.include ../spice/tutti_pilot.spice
.include supply.inc
.include pins.inc
.include pinmode.inc
.include loads.inc

* photodiode
IPD vpd iin DC 2.5u
CPD vpd iin 2p
RPD vpd iin 10Meg

XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 refclk tune_en locked
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tutti_pilot

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vres = v(xdut.xbias.ns)
wrdata bias.dat vres

* X2 conductance from MP4 under its cascode MC4 and the series pair MN4A over MN4B
let gm5 = @m.xdut.xcore.xmirrors.xmn5.msky130_fd_pr__nfet_01v8[gm]
let gp4 = @m.xdut.xcore.xlossless.xmp4.msky130_fd_pr__pfet_01v8[gds]
let gpc = @m.xdut.xcore.xlossless.xmc4.msky130_fd_pr__pfet_01v8_lvt[gds]
let gmc = @m.xdut.xcore.xlossless.xmc4.msky130_fd_pr__pfet_01v8_lvt[gm]
let gbc = @m.xdut.xcore.xlossless.xmc4.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gta = @m.xdut.xcore.xlossless.xmn4a.msky130_fd_pr__nfet_01v8[gds]
let gma = @m.xdut.xcore.xlossless.xmn4a.msky130_fd_pr__nfet_01v8[gm]
let gba = @m.xdut.xcore.xlossless.xmn4a.msky130_fd_pr__nfet_01v8[gmbs]
let gtb = @m.xdut.xcore.xlossless.xmn4b.msky130_fd_pr__nfet_01v8[gds]
let g2 = gp4 * gpc / (gmc + gbc + gp4 + gpc) + gta * gtb / (gma + gba + gta + gtb)

* saturation margin of every device that must be saturated
let margin = vector(31)
let k = 0
foreach dev xcore.xlossy.xmp1t.msky130_fd_pr__pfet_01v8 xcore.xlossy.xmpx1.msky130_fd_pr__pfet_01v8 xcore.xlossy.xmn1c.msky130_fd_pr__nfet_01v8_lvt xcore.xlossy.xmn1a.msky130_fd_pr__nfet_01v8 xcore.xlossy.xmn2c.msky130_fd_pr__nfet_01v8_lvt xcore.xlossy.xmn2a.msky130_fd_pr__nfet_01v8 xcore.xlossy.xmn3a.msky130_fd_pr__nfet_01v8 xcore.xlossy.xmpra.msky130_fd_pr__pfet_01v8 xcore.xlossy.xmnr.msky130_fd_pr__nfet_01v8 xcore.xlossless.xmp3a.msky130_fd_pr__pfet_01v8 xcore.xlossless.xmf3.msky130_fd_pr__nfet_01v8_lvt xcore.xlossless.xmp4.msky130_fd_pr__pfet_01v8 xcore.xlossless.xmn4a.msky130_fd_pr__nfet_01v8 xcore.xlossless.xmc3.msky130_fd_pr__pfet_01v8_lvt xcore.xlossless.xmc4.msky130_fd_pr__pfet_01v8_lvt xcore.xlossless.xmnka.msky130_fd_pr__nfet_01v8 xcore.xmirrors.xmn5.msky130_fd_pr__nfet_01v8 xcore.xmirrors.xmpqa.msky130_fd_pr__pfet_01v8 xcore.xmirrors.xmnc.msky130_fd_pr__nfet_01v8 xcore.xmirrors.xmno.msky130_fd_pr__nfet_01v8 xcore.xmirrors.xmpx2.msky130_fd_pr__pfet_01v8 xcore.xmirrors.xmncc.msky130_fd_pr__nfet_01v8_lvt xcore.xmirrors.xmnoc.msky130_fd_pr__nfet_01v8_lvt xbias.xmb1at.msky130_fd_pr__nfet_01v8 xbias.xmnxt.msky130_fd_pr__nfet_01v8 xbias.xmb2a.msky130_fd_pr__nfet_01v8 xbias.xmpb1t.msky130_fd_pr__pfet_01v8 xbias.xmpb2t.msky130_fd_pr__pfet_01v8 xbias.xmfb.msky130_fd_pr__nfet_01v8 xbias.xmpg.msky130_fd_pr__pfet_01v8 xbias.xmng.msky130_fd_pr__nfet_01v8
  set path = "@m.xdut.$dev"
  let margin[k] = abs({$path}[vds]) - abs({$path}[vdsat])
  let k = k + 1
end

let x2_gain = gm5 / g2
let headroom_v = vecmin(margin)
wrdata headroom.dat x2_gain headroom_v
.endc
.end
