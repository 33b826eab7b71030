# Planted fault (brief): one feedback resistor mis-sized on one side (reference-side R2 units 20 % long).
# With the signal input AC-coupled no DC current flows in the signal-side R1/R2 and the reference side carries only
# the output-CM error, so the offset moves by < 0.1 mV (docs/hand-analysis.md sec. 6, P6): the gain row catches it.
#@ design = designs/rf_div.toml
#@ kit = sky130
#@ bench = ac
#@ corner = typ
#@ fails = gain_7p2
# The brief's offset row cannot see this fault (listed as unmet in tests/cases/known-fails.txt); run the offset
# benches (nominal at op, mismatch MC) to show that under the fault, and PSRR to show whether it sees it.
#@ benches = op,offset,psrr
#@ also = psrr_1k,psrr_10k
[sky130.dev]
"r2b" = { kind = "res_prec", w = 1.41, l = 9.0, m = 1 }
