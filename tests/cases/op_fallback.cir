Two operating points taken from a transient, log case for the fallback count
* ---------------------------------------------------------------------------
* op_fallback.cir : a lone capacitor fed by a current source
* ---------------------------------------------------------------------------
* The node has no DC path, so gmin and source stepping both fail and ngspice
* falls back to a transient. The reset keeps the second op from starting at
* the first one's answer.
i1 0 top 1u
c1 top 0 1n
.control
op
reset
op
.endc
.end
