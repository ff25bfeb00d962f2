* {{ name }}: Schottky detector diode for the benches, never part of a signed-off cell
.model {{ name }} d level=1
+ is={{ "%.6g" | format(diode.is_a) }} n={{ "%.6g" | format(diode.n) }} rs={{ "%.6g" | format(diode.rs_ohm) }} ikf={{ "%.6g" | format(diode.ikf_a) }}
+ eg={{ "%.6g" | format(diode.eg_ev) }} xti={{ "%.6g" | format(diode.xti) }} tnom={{ "%g" | format(tnom) }}
+ kf={{ "%.6g" | format(diode.kf) }} af={{ "%.6g" | format(diode.af) }}
