* vgswitch: NMOS-only switch for virtual-ground nodes, with a half-size dummy on each side
.subckt vgswitch A B CK CKB VSS
* main switch
XMN A CK B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* dummies, source and drain on one terminal, gates on the opposite phase
XDNA A CKB A VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XDNB B CKB B VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
.ends vgswitch
