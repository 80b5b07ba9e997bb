* Rating post script case: an r3_cmc card that sets vmax
.subckt rcase 1 2 bn
NR1 1 bn 2 dt res_case L=1u W=1u
.model res_case r3_cmc
+rsh=260
+ecrit=1000 ; vmax=5 in a comment is not read
+tc1=170e-6
+vmax=2

.ends rcase
