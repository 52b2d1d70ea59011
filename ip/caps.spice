* ============================================================================
* caps.spice   Reference and feedback capacitors from one unit
* ============================================================================
*
* Unit: cap_cmim 11.495 x 11.495 um, 200.0 fF at typical (1.5 fF/um2 area plus
* 40 aF/um perimeter).  Cref = 5 units, Cf = 3 units.  PLUS (top plate) on the
* summing nodes.

.subckt caps INP INN EXCB OUTP OUTN

* ============================================================================
* Reference capacitors, 1 pF
* ============================================================================
XCREFP1 INP EXCB cap_cmim w=11.495u l=11.495u ; 200 fF unit, five make Cref
XCREFP2 INP EXCB cap_cmim w=11.495u l=11.495u ; one of the five Cref units
XCREFP3 INP EXCB cap_cmim w=11.495u l=11.495u ; one of the five Cref units
XCREFP4 INP EXCB cap_cmim w=11.495u l=11.495u ; one of the five Cref units
XCREFP5 INP EXCB cap_cmim w=11.495u l=11.495u ; one of the five Cref units

XCREFN1 INN EXCB cap_cmim w=11.495u l=11.495u ; 200 fF unit, five make Cref
XCREFN2 INN EXCB cap_cmim w=11.495u l=11.495u ; one of the five Cref units
XCREFN3 INN EXCB cap_cmim w=11.495u l=11.495u ; one of the five Cref units
XCREFN4 INN EXCB cap_cmim w=11.495u l=11.495u ; one of the five Cref units
XCREFN5 INN EXCB cap_cmim w=11.495u l=11.495u ; one of the five Cref units

* ============================================================================
* Feedback capacitors, 600 fF
* ============================================================================
XCFP1 INP OUTP cap_cmim w=11.495u l=11.495u ; 200 fF unit, three make Cf
XCFP2 INP OUTP cap_cmim w=11.495u l=11.495u ; one of the three Cf units
XCFP3 INP OUTP cap_cmim w=11.495u l=11.495u ; one of the three Cf units

XCFN1 INN OUTN cap_cmim w=11.495u l=11.495u ; 200 fF unit, three make Cf
XCFN2 INN OUTN cap_cmim w=11.495u l=11.495u ; one of the three Cf units
XCFN3 INN OUTN cap_cmim w=11.495u l=11.495u ; one of the three Cf units

.ends caps
