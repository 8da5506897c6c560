* ------------------------------------------------------------------------------
* mod_offset.spice    first-cycle modulus offset of the 2/3 chain
* ------------------------------------------------------------------------------
.subckt mod_offset fb rst n0 m0 m1 p0 p1 p2 vdd vss

* ------------------------------------------------------------------------------
* First-cycle flag
* ------------------------------------------------------------------------------
* first = rst + first.fb: set by rst, cleared by the first low fb after rst
* falls. A p that changed on the rising fb edge would race the swallows about
* four VCO periods later. The flag acts only on a chain that holds fb high in
* reset, and with the chain's present reset (fb low) it clears as rst falls.
xmp_f1   fa     first  vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_f2   fa     fb     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_f3   firstb rst    fa     vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_f1   firstb first  fn     vss  sg13_lv_nmos w=1u    l=0.13u
xmn_f2   fn     fb     vss    vss  sg13_lv_nmos w=1u    l=0.13u
xmn_f3   firstb rst    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_fi   first  firstb vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_fi   first  firstb vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Offset bits gated by first
* ------------------------------------------------------------------------------
xmp_g0a  na0    m0     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmp_g0b  na0    first  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_g0a  na0    m0     g0     vss  sg13_lv_nmos w=1u    l=0.13u
xmn_g0b  g0     first  vss    vss  sg13_lv_nmos w=1u    l=0.13u
xmp_a0   a0     na0    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_a0   a0     na0    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

xmp_g1a  na1    m1     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmp_g1b  na1    first  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_g1a  na1    m1     g1     vss  sg13_lv_nmos w=1u    l=0.13u
xmn_g1b  g1     first  vss    vss  sg13_lv_nmos w=1u    l=0.13u
xmp_a1   a1     na1    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_a1   a1     na1    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

xmp_n0   n0b    n0     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_n0   n0b    n0     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Subtraction, p2..p0 = 6 + n0 - offset
* ------------------------------------------------------------------------------

* p0 = n0 xor a0
xmp_x0a  x0a    n0     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_x0b  x0a    a0     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_x0c  p0     n0b    x0a    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_x0d  p0     na0    x0a    vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_x0a  p0     n0     x0b    vss  sg13_lv_nmos w=1u    l=0.13u
xmn_x0b  x0b    a0     vss    vss  sg13_lv_nmos w=1u    l=0.13u
xmn_x0c  p0     n0b    x0c    vss  sg13_lv_nmos w=1u    l=0.13u
xmn_x0d  x0c    na0    vss    vss  sg13_lv_nmos w=1u    l=0.13u

* borrow b0 = a0 and not n0
xmp_b0a  b0a    n0     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_b0b  b0     na0    b0a    vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_b0a  b0     n0     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xmn_b0b  b0     na0    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_b0i  b0b    b0     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_b0i  b0b    b0     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* p1 = a1 xnor b0
xmp_x1a  x1a    a1     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_x1b  x1a    b0b    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_x1c  p1     na1    x1a    vdd  sg13_lv_pmos w=2u    l=0.13u
xmp_x1d  p1     b0     x1a    vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_x1a  p1     a1     x1b    vss  sg13_lv_nmos w=1u    l=0.13u
xmn_x1b  x1b    b0b    vss    vss  sg13_lv_nmos w=1u    l=0.13u
xmn_x1c  p1     na1    x1c    vss  sg13_lv_nmos w=1u    l=0.13u
xmn_x1d  x1c    b0     vss    vss  sg13_lv_nmos w=1u    l=0.13u

* p2 = not (a1 and b0)
xmp_p2a  p2     a1     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmp_p2b  p2     b0     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_p2a  p2     a1     p2n    vss  sg13_lv_nmos w=1u    l=0.13u
xmn_p2b  p2n    b0     vss    vss  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Stack bleeds
* ------------------------------------------------------------------------------
* Each node between two series devices gets about 0.65 Mohm to its rail. Left
* between two off devices, such a node stopped the whole deck's operating point.
xrb_fa   fa     vdd    vss    rhigh w=0.5u l=200u
xrb_fn   fn     vss    vss    rhigh w=0.5u l=200u
xrb_g0   g0     vss    vss    rhigh w=0.5u l=200u
xrb_g1   g1     vss    vss    rhigh w=0.5u l=200u
xrb_x0a  x0a    vdd    vss    rhigh w=0.5u l=200u
xrb_x0b  x0b    vss    vss    rhigh w=0.5u l=200u
xrb_x0c  x0c    vss    vss    rhigh w=0.5u l=200u
xrb_b0a  b0a    vdd    vss    rhigh w=0.5u l=200u
xrb_x1a  x1a    vdd    vss    rhigh w=0.5u l=200u
xrb_x1b  x1b    vss    vss    rhigh w=0.5u l=200u
xrb_x1c  x1c    vss    vss    rhigh w=0.5u l=200u
xrb_p2n  p2n    vss    vss    rhigh w=0.5u l=200u

xcw_p0   p0     vss    cparasitic c=5f
xcw_p1   p1     vss    cparasitic c=5f
xcw_p2   p2     vss    cparasitic c=5f
.ends mod_offset
