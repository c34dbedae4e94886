* decap: rail to vss impedance of the rail decoupling
* ------------------------------------------------------------------
* decap.sp                  impedance of the rail decoupling
* ------------------------------------------------------------------

* ---------------------------- supplies ----------------------------
* The inductor holds the rail at {vdd} and is open at both test
* frequencies, so the AC current source alone drives the cell and
* v(rail) reads its impedance.
Vbias bias 0 {vdd}
Lbias bias rail 1
Itest 0 rail DC 0 AC 1

Xdut rail 0 scpa_decap

* ---------------------------- figures -----------------------------
* Capacitance is -1/(omega Im Z) and series resistance Re Z, at 2.4 GHz
* and at 10 MHz, where the damping branch adds its whole capacitance.
.control
ac lin 1 2.4e9 2.4e9
let esr_ohm = real(v(rail))
let cap_pf = -1e12/(2*pi*real(frequency)*imag(v(rail)))
echo "esr_ohm = $&esr_ohm"
echo "cap_pf = $&cap_pf"
ac lin 1 10e6 10e6
let esr_low_ohm = real(v(rail))
let cap_low_pf = -1e12/(2*pi*real(frequency)*imag(v(rail)))
echo "esr_low_ohm = $&esr_low_ohm"
echo "cap_low_pf = $&cap_low_pf"
.endc

.end
