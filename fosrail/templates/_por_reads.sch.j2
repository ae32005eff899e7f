{#- The reads that por_mid and por_slow share on a ramp from 0 V, after t_one (VDDH = 1.0 V), above_one and
    t_window (50 mV below the last release, or the end of the ramp) are set: RESET_N's highest over that window,
    and its releases up to the end of the plateau, one more for a RESET_N already above half of VDDH at t_one. -#}
{% macro held_low_and_releases(ramp_end, plateau_end) -%}
* RESET_N from VDDH = 1.0 V to 50 mV below the last release, and the releases up to the end of the plateau
if t_window gt t_one
  meas tran v_out_max max v(RESET_N) from=$&t_one to=$&t_window
else
  meas tran v_out_max max v(RESET_N) from=$&t_one to={{ ramp_end }}
end
let v_out_max_v = v_out_max
if v_out_max lt 0
  let v_out_max_v = 0
end
let released = above gt 0
let last = length(released) - 1
let before = length(released) - 2
let now = released[1,last]
let prior = released[0,before]
let stamp = time[1,last]
let inside = (stamp gt t_one) * (stamp lt {{ plateau_end }})
let rises = (now gt prior) * inside
let releases = mean(rises) * length(rises)
if above_one gt 0
  let releases = releases + 1
end
{%- endmacro %}
