* second method for the table quantities at one point
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vsup sup 0 {supply}
vg g {gate_reference} dc {gate} ac 1
vd drain 0 dc {drain}
vsense d drain dc 0
hsense sense 0 vsense 1
xm1 d g {source} {source} {device} w={width}u l={length}u ng={fingers}
.control
set num_threads=1
op
let gm = abs(@n.xm1.n{device}[gm])
let sid = @n.xm1.n{device}[sid]
let id = abs(@n.xm1.n{device}[ids])
echo "gm = $&gm"
echo "id = $&id"
echo "sid = $&sid"
ac lin 1 10meg 10meg
let cgg = abs(imag(i(vg)))/(2*pi*10e6)
echo "cgg = $&cgg"
noise v(sense) vg lin 2 1g 2g
setplot noise1
let spectrum = onoise_spectrum^2
let flicker = (spectrum[0] - spectrum[1])/(1/1e9 - 1/2e9)
let white = spectrum[1] - flicker/2e9
echo "white = $&white"
.endc
.end
