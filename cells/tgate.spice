* tgate: transmission gate with a half-size dummy switch on each side
.subckt tgate A B CK CKB VDD VSS
* main switch
XMN A CK B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP A CKB B VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* dummies, source and drain on one terminal, gates on the opposite phase
XDNA A CKB A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDNB B CKB B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDPA A CK A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XDPB B CK B VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends tgate
