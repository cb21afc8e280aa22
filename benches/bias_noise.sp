bias noise at vbh, filtered and unfiltered
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.temp 25
.include ../blocks/bias.sp

* SUPPLY AND CONTROLS
vsup vdd 0 dc {vdd} ac 1
vstart start 0 0

* BIAS AND ITS LOADS
xbias ibias_cp ibias_amp vbh vmid start 0 0 vdd 0 bias
nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 $ pump input diode
nload_amp ibias_amp ibias_amp 0 0 nmos_lvt l=20n nfin=2 $ amplifier input diode
nheader vring vbh vdd vdd pmos_lvt l=20n nfin=500 $ ring main header, about 2.6 mA
rring vring 0 150

* The unfiltered figure is taken at href, the reference diode before the RC filter.
.control
op
print v(vbh) v(xbias.href) v(vmid) @nheader[ids]

noise v(vbh) vsup dec 20 1k 100meg
setplot noise1
print frequency[40] frequency[60] frequency[80]
let vbh_100k = onoise_spectrum[40]
let vbh_1m = onoise_spectrum[60]
let vbh_10m = onoise_spectrum[80]

noise v(xbias.href) vsup dec 20 1k 100meg
setplot noise3
let href_100k = onoise_spectrum[40]
let href_1m = onoise_spectrum[60]
let href_10m = onoise_spectrum[80]

setplot noise1
echo "vbh noise, nV/rtHz at 100 kHz, 1 MHz, 10 MHz"
print vbh_100k*1e9 vbh_1m*1e9 vbh_10m*1e9
setplot noise3
echo "unfiltered (href) noise, nV/rtHz at 100 kHz, 1 MHz, 10 MHz"
print href_100k*1e9 href_1m*1e9 href_10m*1e9
.endc
.end
