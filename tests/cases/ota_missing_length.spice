* OTA fragment whose device takes the model's default length
.subckt frag VDDA D1 PA1
XMPA1 PA1 D1 VDDA VDDA sg13_lv_pmos w=2u ng=1
.ends frag
