.subckt STAGE vdd vss plate out
XMN vc plate vss vss sg13_lv_nmos w=1u
+ l=0.13u ng=2
XMP out vc vc
* well from the selector
+ well
+ sg13_lv_pmos w = 2u l = 0.13u
xselector vc out well selector
.ends

* Bulk selector
.subckt selector a b well
xma well b a well sg13_lv_pmos w=0.5u l=0.13u
xmb well a b well sg13_lv_pmos w=0.5u l=0.13u
.ends
