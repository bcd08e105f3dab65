Comparator: input switches at the slow corner
=============================================

Symptom
   With pfet_01v8 switches of W/L 1/0.25 between inp, inn and the sense or pseudo nodes, a
   -14 uA differential input at ss, 1.62 V, -40 C pulled the bench's ideal input source to -1.3 V
   while the phases changed over.

Cause
   A leg that draws 7 uA out of its node takes that node about 0.6 V below vdd at ss, where
   res_high_po is high. The switch then has only about 1.0 V of source-gate voltage, and a
   pfet_01v8 passes about 1 uA there against 16 uA for a pfet_01v8_lvt of the same size.

Fix
   The four switches are pfet_01v8_lvt. At L = 0.35 um they leaked 0.34 uA at ff, 85 C in
   power-down into the bench's 1 MOhm source resistors, so they are now W/L 4/1, which passes about
   10 uA at ss with 0.1 V across it and leaks about 5 nA at ff. The input node now stays above
   0.93 V at ss, and the cell draws 17 nA in power-down at ff, of which 16 nA flows into the bench's
   source resistors.

Run
   Scratch comparator bench at ss with a -14 uA step, the power-down bench at ff, and operating
   points of single switches at ss and ff.
