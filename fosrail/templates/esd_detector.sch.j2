{%- import 'macros.j2' as x -%}
{{ x.header(generator) }}
T {RC-triggered detector. Mp1 and Mp2 drive TRIG under a zap; Mn1 holds TRIG low in operation.} 0 -420 0 0 0.3 0.3 {}
T {gl is biased below VDDL by R2 and R3 and filtered by Cgl, so a bounce on VDDH keeps Mn1 within its limit.} 0 -390 0 0 0.3 0.3 {}
{{ x.port(-300, -300, 'VDDH', 1) }}
{{ x.port(-300, -260, 'VDDL', 2) }}
{{ x.port(-300, -220, 'VSS', 3) }}
{{ x.port(-300, -180, 'TRIG', 4) }}
{{ x.resistor(res.R1, -140, -240, 'VDDH', 'rc') }}
{{ x.capacitor(cap.C, -140, -100, 'rc', 'VSS') }}
{{ x.mos(mos.Mp1, 60, -240, 'mid_p', 'rc', 'VDDH', 'VDDH') }}
{{ x.mos(mos.Mp2, 60, -100, 'TRIG', 'gl', 'mid_p', 'VDDH') }}
{{ x.mos(mos.Mn1, 60, 40, 'TRIG', 'gl', 'VSS', 'VSS') }}
{{ x.mos(mos.Mn2, 260, 40, 'gl', 'TRIG', 'VSS', 'VSS') }}
{{ x.resistor(res.R2, 440, -240, 'VDDL', 'gl') }}
{{ x.resistor(res.R3, 440, -100, 'gl', 'VSS') }}
{{ x.capacitor(cap.Cgl, 560, -100, 'gl', 'VSS') }}
