* OTA input pair, common centroid over two rows; the end dummies are tied to VSS and not listed
.subckt pair D1 D2 INP INN TAIL VSS
XM1 D1 INP TAIL VSS {{ device }} W={{ w }} L={{ l }} m={{ m }}
XM2 D2 INN TAIL VSS {{ device }} W={{ w }} L={{ l }} m={{ m }}
.ends pair
