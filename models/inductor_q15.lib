* ------------------------------------------------------------------
* inductor_q15.lib          matching-network coil with Q of 15
* ------------------------------------------------------------------
* Testbench model only: the network is not laid out. The series
* resistance gives Q = 15 at 2.4 GHz for any inductance l.
.subckt inductor_q15 a b l=2.06n
Rcoil a core {2*3.14159265358979*2.4e9*l/15}
Lcoil core b {l}
.ends inductor_q15
