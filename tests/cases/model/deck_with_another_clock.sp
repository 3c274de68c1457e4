* t
.include benches/clocks/other.inc
