.subckt code_bank strobe c0 c1 c2 c3 c4 c5 inv byp q0 q1 q2 q3 q4 q5 qinv qbyp vdd vss

* Static TSPC flops, because the strobe stops high for the whole of standby.
xbit0 c0 strobe q0 vdd vss nx_tspc_dffk
xbit1 c1 strobe q1 vdd vss nx_tspc_dffk
xbit2 c2 strobe q2 vdd vss nx_tspc_dffk
xbit3 c3 strobe q3 vdd vss nx_tspc_dffk
xbit4 c4 strobe q4 vdd vss nx_tspc_dffk
xbit5 c5 strobe q5 vdd vss nx_tspc_dffk
xbitinv inv strobe qinv vdd vss nx_tspc_dffk
xbitbyp byp strobe qbyp vdd vss nx_tspc_dffk

cw_strobe strobe vss 5f   $ strobe run along the eight flops
.ends
