.subckt broken a b
zunknown a b 1k
.ends
