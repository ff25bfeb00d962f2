gm/ID sweep of {{ device }} at {{ corner.name }}, L = {{ "%g" | format(l_um) }} um
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ "%g" | format(corner.temp) }}

* drain current sensed as a voltage, 1 V per A
vd dd 0 dc {{ "%g" | format(sign * vds_v) }}
vg g 0 dc 0 ac 1
vb b 0 dc 0
vsense dd d dc 0
hsense out 0 vsense 1
xm d g 0 b {{ device }} w={{ "%g" | format(w_um) }}u l={{ "%g" | format(l_um) }}u ng={{ fingers }}

* twin of twice the width and fingers, for the capacitance that scales with W
vtwin dt 0 dc {{ "%g" | format(sign * vds_v) }}
xt dt g 0 b {{ device }} w={{ "%g" | format(2 * w_um) }}u l={{ "%g" | format(l_um) }}u ng={{ 2 * fingers }}

.control
set num_threads=1
foreach vgs {{ vgs_list }}
  alter vg dc = {{ "-" if sign < 0 else "" }}$vgs
  op
  let ids = abs(@n.xm.n{{ device }}[ids])
  let gm = abs(@n.xm.n{{ device }}[gm])
  let gds = abs(@n.xm.n{{ device }}[gds])
  let cgg = @n.xm.n{{ device }}[cgg] + @n.xm.n{{ device }}[cgsol] + @n.xm.n{{ device }}[cgdol]
  let cgd = @n.xm.n{{ device }}[cgd] + @n.xm.n{{ device }}[cgdol]
  let vth = abs(@n.xm.n{{ device }}[vth])
  let vdsat = abs(@n.xm.n{{ device }}[vdss])
  let sid = @n.xm.n{{ device }}[sid]
  let cgg_twin = @n.xt.n{{ device }}[cgg] + @n.xt.n{{ device }}[cgsol] + @n.xt.n{{ device }}[cgdol]
  let cgd_twin = @n.xt.n{{ device }}[cgd] + @n.xt.n{{ device }}[cgdol]
  echo point $vgs $&ids $&gm $&gds $&cgg $&cgd $&vth $&vdsat $&sid $&cgg_twin $&cgd_twin
  noise v(out) vg lin 1 {{ noise_hz }} {{ noise_hz }}
  let total = onoise_spectrum * onoise_spectrum
  echo noise $vgs $&total
end

* current, gm and gds at further drain voltages, on a coarser grid of VGS
foreach vgs {{ drain_vgs_list }}
  alter vg dc = {{ "-" if sign < 0 else "" }}$vgs
  foreach vds {{ vds_list }}
    alter vd dc = {{ "-" if sign < 0 else "" }}$vds
    op
    let ids = abs(@n.xm.n{{ device }}[ids])
    let gm = abs(@n.xm.n{{ device }}[gm])
    let gds = abs(@n.xm.n{{ device }}[gds])
    echo vds $vgs $vds $&ids $&gm $&gds
  end
end
alter vd dc = {{ "%g" | format(sign * vds_v) }}

* threshold against source-bulk voltage
alter vg dc = {{ "%g" | format(sign * corner.vdd) }}
foreach vsb {{ vsb_list }}
  alter vb dc = {{ "" if sign < 0 else "-" }}$vsb
  op
  let vth = abs(@n.xm.n{{ device }}[vth])
  echo body $vsb $&vth
end
alter vb dc = 0

* on-resistance in deep triode
alter vd dc = {{ "%g" | format(sign * triode_vds_v) }}
foreach vgs {{ triode_list }}
  alter vg dc = {{ "-" if sign < 0 else "" }}$vgs
  op
  let ids = abs(@n.xm.n{{ device }}[ids])
  echo triode $vgs $&ids
end
.endc

.end
