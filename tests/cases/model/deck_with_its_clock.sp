* title
.include cells/zanchop.sp
.include benches/clocks/gain.inc
.end
