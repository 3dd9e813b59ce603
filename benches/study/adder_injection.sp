charge left on node F when XS3 opens, at the sizes of run A1

* F sits at VREF on its whole capacitance of run A1; the bank phase and its complement then switch XS3 off with
* 200 ps edges, and the charge left on F is its capacitance times the step.
* run with benches/study/plain.sh FOLDER SECTION TEMP VDD benches/study/adder_injection.sp

Vdd vdd 0 {vdd}
Vref vref 0 0.4
Vn gn 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
Vp gp 0 pwl(0 0 10n 0 10.2n {vdd})
XS3N f gn vref 0 sg13_lv_nmos w=17.6u l=0.13u ng=6
XS3P f gp vref vdd sg13_lv_pmos w=24.6u l=0.13u ng=8
Cf f 0 2.2223p

.control
set num_threads=1
tran 10p 60n
meas tran before find v(f) at=9n
meas tran after find v(f) at=60n
let charge_fc = (after - before) * 2.2223p * 1e15
print charge_fc
.endc
.end
