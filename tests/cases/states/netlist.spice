* a comment that the digest leaves out
.subckt two a b
XR1 a b VSS rppd w=1u l=2u b=0
.ends
