reset of one adder bank's nodes through its switches, at the sizes of run A1

* each node starts where the other phase left it, at the far end of the code range, and is driven back through
* its switch onto a capacitor of the node's whole capacitance in run A1; VBIAS is an ideal source here.
* run with benches/study/plain.sh FOLDER mos_ss -40 0.9 benches/study/adder_reset.sp

Vdd vdd 0 {vdd}
Vref vref 0 0.4
Vbias vbias 0 0.327
Vpw vpw 0 0.375
Von on 0 pwl(0 0 1n {vdd})
Voff off 0 pwl(0 {vdd} 1n 0)

* node F from below and from above VREF through XS3
XS3N fl on vref 0 sg13_lv_nmos w=17.6u l=0.13u ng=6
XS3P fl off vref vdd sg13_lv_pmos w=24.6u l=0.13u ng=8
Cfl fl 0 2.2223p
XS3Nh fh on vref 0 sg13_lv_nmos w=17.6u l=0.13u ng=6
XS3Ph fh off vref vdd sg13_lv_pmos w=24.6u l=0.13u ng=8
Cfh fh 0 2.2223p

* the summing node through XS2 to VBIAS
XS2N sum on vbias 0 sg13_lv_nmos w=6.8u l=0.13u ng=2
XS2P sum off vbias vdd sg13_lv_pmos w=10.2u l=0.13u ng=4
Csum sum 0 2.0743p

* C1's plate through XR1 to VREF
XR1N p1 on vref 0 sg13_lv_nmos w=5.8u l=0.13u ng=2
XR1P p1 off vref vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
Cp1 p1 0 0.5558p

* CF's plate through XFP to VPW in forward bias, gate at VDDAUX = VDD and body on VLOW = VSS
XFP pf on vpw 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
Cpf pf 0 0.5556p

.ic v(fl)=0.2125 v(fh)=0.5875 v(sum)=0.492 v(p1)=0 v(pf)=0

.control
set num_threads=1
tran 0.1n 400n uic
let efl = abs(v(fl) - 0.4)
let efh = abs(v(fh) - 0.4)
let esum = abs(v(sum) - 0.327)
let ep1 = abs(v(p1) - 0.4)
let epf = abs(v(pf) - 0.375)
meas tran f_below_ns when efl=1.25m fall=last
meas tran f_above_ns when efh=1.25m fall=last
meas tran sum_ns when esum=0.53m fall=last
meas tran p1_ns when ep1=0.125m fall=last
meas tran pf_ns when epf=0.125m fall=last
.endc
.end
