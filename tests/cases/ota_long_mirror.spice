* OTA fragment with one device just past the fitted length
.subckt frag VDDA D1 PA1
XMPA1 PA1 D1 VDDA VDDA sg13_lv_pmos w=2u l=10.01u ng=1
XMPA2 D1 D1 PA1 VDDA sg13_lv_pmos
+ w=2u l=10u ng=1
.ends frag
