{%- import 'macros.j2' as x -%}
{{ x.header(generator) }}
T {Substrate-triggered stacked nMOS clamp. TRIG is the local p-substrate under the stack.} 0 -300 0 0 0.3 0.3 {}
{{ x.port(-200, -200, 'VDDH', 1) }}
{{ x.port(-200, -160, 'VDDL', 2) }}
{{ x.port(-200, -120, 'VSS', 3) }}
{{ x.port(-200, -80, 'TRIG', 4) }}
{{ x.mos(mos.Mtop, 100, -100, 'VDDH', 'gtop', 'mid_n', 'TRIG') }}
{{ x.mos(mos.Mbot, 100, 40, 'mid_n', 'VSS', 'VSS', 'TRIG') }}
{{ x.resistor(res.Rg, -60, -100, 'VDDL', 'gtop') }}
