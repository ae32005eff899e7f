{#- One detector and one clamp joined by a sense source, drawn at an offset; the benches that hold the block
    import it. suffix tells the copies apart, and hold is the clamp side's hold voltage, or none to leave it
    free. -#}
{% macro block(dx, dy, suffix, hold, isolbox) -%}
N {{ -80 + dx }} {{ 10 + dy }} {{ -120 + dx }} {{ 10 + dy }} {lab=GND}
N {{ -120 + dx }} {{ 10 + dy }} {{ -120 + dx }} {{ 80 + dy }} {lab=GND}
N {{ -80 + dx }} {{ 30 + dy }} {{ -100 + dx }} {{ 30 + dy }} {lab=trig{{ suffix }}_det}
N {{ -100 + dx }} {{ 30 + dy }} {{ -100 + dx }} {{ 140 + dy }} {lab=trig{{ suffix }}_det}
N {{ -100 + dx }} {{ 140 + dy }} {{ -40 + dx }} {{ 140 + dy }} {lab=trig{{ suffix }}_det}
N {{ 20 + dx }} {{ 140 + dy }} {{ 120 + dx }} {{ 140 + dy }} {lab=trig{{ suffix }}_clamp}
N {{ 120 + dx }} {{ 140 + dy }} {{ 120 + dx }} {{ 30 + dy }} {lab=trig{{ suffix }}_clamp}
N {{ 120 + dx }} {{ 30 + dy }} {{ 220 + dx }} {{ 30 + dy }} {lab=trig{{ suffix }}_clamp}
N {{ 220 + dx }} {{ 10 + dy }} {{ 200 + dx }} {{ 10 + dy }} {lab=GND}
N {{ 200 + dx }} {{ 10 + dy }} {{ 200 + dx }} {{ 80 + dy }} {lab=GND}
N {{ 500 + dx }} {{ -40 + dy }} {{ 500 + dx }} {{ -20 + dy }} {lab=VDDH}
N {{ 500 + dx }} {{ 40 + dy }} {{ 500 + dx }} {{ 80 + dy }} {lab=GND}
C {devices/gnd.sym} {{ -120 + dx }} {{ 80 + dy }} 0 0 {name=l1{{ suffix }} lab=GND}
C {esd_detector.sym} {{ dx }} {{ dy }} 0 0 {name=xdet{{ suffix }}}
C {devices/lab_pin.sym} {{ -80 + dx }} {{ -30 + dy }} 0 0 {name=p1{{ suffix }} sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} {{ -80 + dx }} {{ -10 + dy }} 0 0 {name=p2{{ suffix }} sig_type=std_logic lab=VDDL}
C {devices/vsource.sym} {{ -10 + dx }} {{ 140 + dy }} 3 0 {name=Vsense{{ suffix }} value=0 savecurrent=false}
C {devices/lab_wire.sym} {{ -70 + dx }} {{ 140 + dy }} 0 0 {name=l2{{ suffix }} sig_type=std_logic lab=trig{{ suffix }}_det}
C {devices/lab_wire.sym} {{ 70 + dx }} {{ 140 + dy }} 0 0 {name=l3{{ suffix }} sig_type=std_logic lab=trig{{ suffix }}_clamp}
C {stnmos_clamp.sym} {{ 300 + dx }} {{ dy }} 0 0 {name=xclamp{{ suffix }}}
C {devices/lab_pin.sym} {{ 220 + dx }} {{ -30 + dy }} 0 0 {name=p3{{ suffix }} sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} {{ 220 + dx }} {{ -10 + dy }} 0 0 {name=p4{{ suffix }} sig_type=std_logic lab=VDDL}
C {devices/gnd.sym} {{ 200 + dx }} {{ 80 + dy }} 0 0 {name=l4{{ suffix }} lab=GND}
{% if hold is not none -%}
N {{ 120 + dx }} {{ 140 + dy }} {{ 120 + dx }} {{ 170 + dy }} {lab=trig{{ suffix }}_clamp}
N {{ 120 + dx }} {{ 230 + dy }} {{ 120 + dx }} {{ 260 + dy }} {lab=GND}
C {devices/vsource.sym} {{ 120 + dx }} {{ 200 + dy }} 0 0 {name=Vhold{{ suffix }} value={{ hold }} savecurrent=false}
C {devices/gnd.sym} {{ 120 + dx }} {{ 260 + dy }} 0 0 {name=l5{{ suffix }} lab=GND}
{% endif -%}
C {sg13g2_pr/isolbox.sym} {{ 500 + dx }} {{ -20 + dy }} 0 0 {name=Diso{{ suffix }}
model=isolbox
w={{ '%g' % isolbox[0] }}u
l={{ '%g' % isolbox[1] }}u
spiceprefix=X
}
C {devices/lab_pin.sym} {{ 500 + dx }} {{ -80 + dy }} 0 0 {name=p5{{ suffix }} sig_type=std_logic lab=trig{{ suffix }}_clamp}
C {devices/lab_pin.sym} {{ 500 + dx }} {{ -40 + dy }} 0 0 {name=p6{{ suffix }} sig_type=std_logic lab=VDDH}
C {devices/gnd.sym} {{ 500 + dx }} {{ 80 + dy }} 0 0 {name=l6{{ suffix }} lab=GND}
{%- endmacro %}
