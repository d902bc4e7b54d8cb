* a pulse generator stage whose inner node p folds onto the pin P
.subckt obp_case_fold CLK P VDD VSS
XMP1 p CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 p CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPO P p VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNO P p VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends obp_case_fold

* the same stage with the inner node named pint
.subckt obp_case_apart CLK P VDD VSS
XMP1 pint CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 pint CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPO P pint VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNO P pint VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends obp_case_apart
