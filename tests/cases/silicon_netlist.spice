* Made-up netlist for the silicon bench's renaming: instances of the res_xhigh_po cells among others
.subckt toy a b c vss
* a comment naming sky130_fd_pr__res_xhigh_po_5p73 stays as it is
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
xr2 n1 b vss sky130_fd_pr__res_xhigh_po_0p69 l=10   ; sky130_fd_pr__res_xhigh_po_0p69 in a comment
XR3 b c vss
+ sky130_fd_pr__res_xhigh_po_5p73
+ l = 35.45
XBASE c n2 vss sky130_fd_pr__res_xhigh_po w=1 l=2 mult=1
XRH c n3 vss sky130_fd_pr__res_high_po_5p73 l=10
XM1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNODE sky130_fd_pr__res_xhigh_po_5p73 b vss toycell
R4 a b 1k
.param sw_sky130_fd_pr__res_xhigh_po_rs=2000
.ends toy
