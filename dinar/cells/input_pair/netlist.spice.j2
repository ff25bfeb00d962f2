* input_pair: NMOS pair of the readout amplifier, from build/sizes.yaml
{% set pair = sizes.input_pair %}
.subckt input_pair inp inn dp dn tail vss
xmp dp inp tail vss sg13_lv_nmos w={{ "%g" | format(pair.w_um) }}u l={{ "%g" | format(pair.l_um) }}u ng={{ pair.fingers }}
xmn dn inn tail vss sg13_lv_nmos w={{ "%g" | format(pair.w_um) }}u l={{ "%g" | format(pair.l_um) }}u ng={{ pair.fingers }}
* end fingers of every row, gates to vss
xdummy tail vss tail vss sg13_lv_nmos w={{ "%g" | format(pair.dummy_w_um) }}u l={{ "%g" | format(pair.l_um) }}u ng={{ pair.dummy_fingers }}
.ends
