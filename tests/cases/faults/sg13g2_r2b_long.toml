# Planted fault (brief): one feedback resistor mis-sized on one side (reference-side R2 units 20 % long).
# Caught by the gain row; the offset cannot see it in this topology (docs/hand-analysis.md sec. 6, P6).
#@ design = designs/rf_div.toml
#@ kit = sg13g2
#@ bench = ac
#@ corner = typ
#@ fails = gain_7p2
# The brief's offset row cannot see this fault (listed as unmet in tests/cases/known-fails.txt); run the offset
# benches (nominal at op, mismatch MC) to show that under the fault, and PSRR to show whether it sees it.
#@ benches = op,offset,psrr
#@ also = psrr_1k,psrr_10k
[sg13g2.dev]
"r2b" = { kind = "res_prec", w = 1, l = 8.965, m = 1 }
