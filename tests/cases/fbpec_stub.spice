* Stand-in for the FBPEC in the tests of benches/fbpec.sp. The current into
* GATE is stub_g uS times a first-order high pass at stub_fc and a
* first-order low pass at stub_fp, plus two humps: parallel RLC tanks of
* quality stub_q at stub_f1 and stub_f2, stub_h1 and stub_h2 uS at their
* peaks. The bias pins draw their sinks' current from VIN through 100 kOhm.
.subckt fbpec VIN VSS SENSE GATE EN IFVF IREP
Rfvf VIN IFVF 100k
Rrep VIN IREP 100k
Ren EN VSS 1g

* band
Ein in VSS SENSE VSS 1
Chp in hp {1 / (6.283185307179586 * 1000 * stub_fc)}
Rhp hp VSS 1k
Ehp hpbuf VSS hp VSS 1
Rlp hpbuf lp 1k
Clp lp VSS {1 / (6.283185307179586 * 1000 * stub_fp)}
Gband VSS GATE lp VSS {stub_g * 1e-6}

* humps
G1 VSS t1 SENSE VSS 1m
R1 t1 VSS 1k
L1 t1 VSS {1000 / (6.283185307179586 * stub_f1 * stub_q)}
C1 t1 VSS {stub_q / (6.283185307179586 * stub_f1 * 1000)}
Ghump1 VSS GATE t1 VSS {stub_h1 * 1e-6}
G2 VSS t2 SENSE VSS 1m
R2 t2 VSS 1k
L2 t2 VSS {1000 / (6.283185307179586 * stub_f2 * stub_q)}
C2 t2 VSS {stub_q / (6.283185307179586 * stub_f2 * 1000)}
Ghump2 VSS GATE t2 VSS {stub_h2 * 1e-6}
.ends
