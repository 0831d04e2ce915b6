* caparray: Cs and Cf of both sides from common-centroid MIM units
* Dummy units have both plates on VSS and are left out, as LVS drops them.

.subckt caparray SUMP SUMN BSP BFP BSN BFN VSS
XCSP SUMP BSP {{ device }} w={{ unit_w }} l={{ unit_l }} m={{ units }}
XCFP SUMP BFP {{ device }} w={{ unit_w }} l={{ unit_l }} m={{ units }}
XCSN SUMN BSN {{ device }} w={{ unit_w }} l={{ unit_l }} m={{ units }}
XCFN SUMN BFN {{ device }} w={{ unit_w }} l={{ unit_l }} m={{ units }}
.ends caparray
