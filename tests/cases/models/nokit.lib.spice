* made-up model library of the device checks
.lib tt
.subckt nokit_nfet d g s b w=1 l=0.15
mnokit_nfet d g s b nokit_nshort w={w} l={l}
.model nokit_nshort.1 nmos level=1 lmin=0.1 lmax=1
.model nokit_nshort.2 nmos level=1 lmin=1 lmax=10
.ends nokit_nfet
.MODEL NOKIT_PMOS.1 PMOS LEVEL=1 LMIN=0.1 LMAX=1
.model nokit_pmos.2 pmos level=1 lmin=1 lmax=10
.endl tt

.lib hvt
.subckt nokit_nfet_hvt d g s b w=1 l=0.15
mnokit_nfet_hvt d g s b nokit_nshort_hvt w={w} l={l}
.model nokit_nshort_hvt nmos level=1
.ends nokit_nfet_hvt
.endl hvt

.lib unclosed
.subckt nokit_nfet d g s b
mnokit_nfet d g s b nokit_nshort
.endl unclosed

.lib empty
.param nokit_vth=0.4
.endl empty
