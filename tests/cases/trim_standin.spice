* Resistive stand-in for the trim search. The output settles to a linear function of the
* trim code through binary-weighted resistors, with a pre-trim offset from roff.
.subckt livbessel in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd vss
Rcm vcm s 10k
R4 trim4 s 937.5k
R3 trim3 s 1.875meg
R2 trim2 s 3.75meg
R1 trim1 s 7.5meg
R0 trim0 s 15meg
Roff s vss 2.4meg tc1=2e-3
Cs s vss 42n
Rout s out 1k
Ren en vss 1meg
.ends
