* bias_branches: each bias line's branch current against IBIAS times its ratio
* A branch's current is read from a replica of the diode that sets its line,
* held by ideal copies at the diode's own terminal voltages, so the reading
* needs no device name and holds for the extracted netlist; the copies draw
* nothing from the block. Under mismatch a replica takes a draw of its own,
* so the bench reads corners only.
VDD vdd 0 {vdd}
IB vdd ibias 10u
Xdut vdd 0 ibias pb pbc nb nbc bias_gen

* --- the core's loads: its devices on each line with their other terminals
* at the rail, and the extracted core's wiring on the line
XLT1 vdd pb vdd vdd sg13_hv_pmos w=20u l=2u ng=4
XLT2 vdd pb vdd vdd sg13_hv_pmos w=2u l=2u
XLR vdd pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XL7 vdd pb vdd vdd sg13_hv_pmos w=40u l=2u ng=8
XLT1C vdd pbc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XLLCA vdd pbc vdd vdd sg13_hv_pmos w=4u l=1u
XLLCB vdd pbc vdd vdd sg13_hv_pmos w=4u l=1u
XLM1C vdd pbc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XLM2C vdd pbc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XLFA 0 nb 0 0 sg13_hv_nmos w=32u l=8u ng=2
XLFB 0 nb 0 0 sg13_hv_nmos w=32u l=8u ng=2
XLCA 0 nbc 0 0 sg13_hv_nmos w=8u l=1u ng=2
XLCB 0 nbc 0 0 sg13_hv_nmos w=8u l=1u ng=2
CWpb pb 0 85f
CWpbc pbc 0 76f
CWnb nb 0 137f
CWnbc nbc 0 35f

* --- replicas: pb's unit diode XMP1, pbc's diode XMP2, nbc's diode XMN3
EPBG rpbg 0 xdut.pbd 0 1
EPBD rpbd 0 xdut.pbp 0 1
VPB rpbd rpbm 0
XRPB rpbm rpbg vdd vdd sg13_hv_pmos w=20u l=2u ng=4
EPC rpc 0 pbc 0 1
VPC rpc rpcm 0
XRPC rpcm rpc vdd vdd sg13_hv_pmos w=2u l=2.4u
ENC rnc 0 nbc 0 1
VNC rnc rncm 0
XRNC rncm rnc 0 0 sg13_hv_nmos w=2u l=6u

* --- figures: each branch's error in % of its nominal, and the largest
.control
set num_threads=1
op
let ibias = @ib[dc]
let pb_err_pct = abs(100*(-i(vpb)/ibias - 1))
let pbc_err_pct = abs(100*(-i(vpc)/(0.5*ibias) - 1))
let nbc_err_pct = abs(100*(i(vnc)/(0.5*ibias) - 1))
let branch_err_pct = max(pb_err_pct, max(pbc_err_pct, nbc_err_pct))
print pb_err_pct pbc_err_pct nbc_err_pct branch_err_pct
.endc
.end
