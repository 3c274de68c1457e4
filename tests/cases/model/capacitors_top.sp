.subckt zanchop a b
xcinp vgp cip cap_cmim w=80u l=80u
xcpfp cip pfp cap_cmim w=7u l=7u
.ends
