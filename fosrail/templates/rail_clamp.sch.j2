{%- import 'macros.j2' as x -%}
{{ x.header(generator) }}
T {Power-rail ESD clamp: the detector drives the trigger node of the stacked nMOS clamp.} 0 -300 0 0 0.3 0.3 {}
{{ x.port(-200, -200, 'VDDH', 1) }}
{{ x.port(-200, -160, 'VDDL', 2) }}
{{ x.port(-200, -120, 'VSS', 3) }}
{{ x.cell('esd_detector', 'xdet', 0, -100) }}
{{ x.cell('stnmos_clamp', 'xclamp', 300, -100) }}
