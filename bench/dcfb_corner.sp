sw_dcfb corner: frequency where the feedback current into inn turns from resistive to capacitive

vdd vdd 0 {vdd}
vmid vref 0 {vdd/2}
vtrim trim 0 0
rzero zero 0 1k
rpd pd 0 1k

* inn is held at vref, so the 0 V source reads the feedback current
vout out vref dc 0 ac 1
vinn inn vref 0
xdut vdd 0 out inn vref trim zero pd sw_dcfb

.control
ac dec 100 1e3 1e7
let ratio = imag(i(vinn)) / real(i(vinn))
let khz = frequency / 1e3
meas ac corner_khz find khz when ratio=1 cross=1
.endc
