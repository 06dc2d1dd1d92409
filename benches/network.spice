* KENSA off-core networks
* The balun and the L-match are off-core coils. Each coil has a series resistance
* for Q 10 at 836.5 MHz. The primary's Q is taken on its whole differential
* inductance (4.5 nH) and its resistance is split between the two halves.
* With 5.5 pF across the drains (tank and drawn array) the drains see about 73 ohm
* differential, and about 69% of the fundamental reaches the load.

.subckt output_network out_p out_n vpa load_p load_n
.param omega={2*3.14159265359*836.5e6}
.param half=1.36n khalf=0.9 ksec=0.73
.param primary={2*half*(1+khalf)}
.param secondary=5.45n
.param series=3.0n
.param shunt=2.5p

* primary halves, centre tap on vpa
Lpa out_p pa {half}
Rpa pa vpa {omega*primary/20}
Lpb vpa pb {half}
Rpb pb out_n {omega*primary/20}

* secondary
Ls sp sx {secondary}
Rs sx sn {omega*secondary/10}

* coupling, 0.75 from the whole primary to the secondary
Khalf Lpa Lpb {khalf}
Kpa Lpa Ls {ksec}
Kpb Lpb Ls {ksec}

* centre-tap decoupling, 1 nF with its ESR
Cdec vpa dec 1n
Rdec dec 0 0.05

* low-pass L-match to the load
Lmp sp mp {series/2}
Rmp mp load_p {omega*series/20}
Lmn sn mn {series/2}
Rmn mn load_n {omega*series/20}
Cm load_p cm {shunt}
Rcm cm load_n 0.3
.ends output_network

* Preamplifier coil across coil_p and coil_n, Q 10 at the carrier
.subckt preamp_coil coil_p coil_n
.param inductance=30n quality=10 carrier=836.5e6
lcoil coil_p series {inductance}
rcoil series coil_n {6.283185307*carrier*inductance/quality}
.ends preamp_coil
