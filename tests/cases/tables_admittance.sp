* small-signal admittances of one device for the table capacitances and conductances
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vg g 0 dc {gate} ac 0
vd d 0 dc {drain} ac 0
vs s 0 dc {source} ac 0
vb b 0 dc {source} ac 0
xm1 d g s b {device} w={width}u l={length}u ng={fingers}
.control
set num_threads=1
op
let vth = abs(@n.xm1.n{device}[vth])
let vdsat = abs(@n.xm1.n{device}[vdss])
echo "vth = $&vth"
echo "vdsat = $&vdsat"

* drain driven
alter vd acmag=1
ac lin 1 10meg 10meg
let gds = -real(i(vd))
let cgd = imag(i(vg))/(2*pi*10e6)
let cdd = -imag(i(vd))/(2*pi*10e6)
let csd = imag(i(vs))/(2*pi*10e6)
echo "gds = $&gds"
echo "cgd = $&cgd"
echo "cdd = $&cdd"
echo "csd = $&csd"
alter vd acmag=0

* gate driven
alter vg acmag=1
ac lin 1 10meg 10meg
let cgg = -imag(i(vg))/(2*pi*10e6)
let cdg = imag(i(vd))/(2*pi*10e6)
echo "cgg = $&cgg"
echo "cdg = $&cdg"
alter vg acmag=0

* source driven
alter vs acmag=1
ac lin 1 10meg 10meg
let cgs = imag(i(vg))/(2*pi*10e6)
let css = -imag(i(vs))/(2*pi*10e6)
let cds = imag(i(vd))/(2*pi*10e6)
echo "cgs = $&cgs"
echo "css = $&css"
echo "cds = $&cds"
alter vs acmag=0

* bulk driven
alter vb acmag=1
ac lin 1 10meg 10meg
let gmb = -real(i(vd))
let cdb = imag(i(vd))/(2*pi*10e6)
let csb = imag(i(vs))/(2*pi*10e6)
echo "gmb = $&gmb"
echo "cdb = $&cdb"
echo "csb = $&csb"
.endc
.end
