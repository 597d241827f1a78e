* gmid.sp -- gm/ID sweep of the 5 V devices at corner {{ corner }} ({{ process }}, {{ temp }} C)
* Written by timflip.gmid; do not edit: write it again with
*   {{ command }}
* One model load; every device at width {{ w }} um (one finger) and each length of {{ lengths }} um,
* source and body at 0 V (VSB 0). The nfets' gate and drain follow Vgn and Vdn; the pfets' follow
* -Vgn and -Vdn, so one sweep serves both. VGS 0 to {{ vgs_max }} V in {{ vgs_step }} V at each VDS of
* {{ vds_list }} V; each VDS writes the file vds_VALUE with the operating point of every device.
.lib {{ lib }} {{ process }}
.temp {{ temp }}
Vgn gn 0 0
Vdn dn 0 0
Egp gp 0 gn 0 -1
Edp dp 0 dn 0 -1
{% for d in devices -%}
{{ d.inst }} {{ 'dn gn' if d.kind == 'nfet' else 'dp gp' }} 0 0 {{ d.model }} W={{ w }} L={{ d.l }} nf=1 ad={{ ad }} as={{ ad }} pd={{ pd }} ps={{ pd }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {% for d in devices %}{% for q in params %}@m.{{ d.inst }}.m{{ d.model }}[{{ q }}] {% endfor %}{% endfor %}
foreach vd {{ vds_list }}
  alter vdn dc = $vd
  dc vgn 0 {{ vgs_max }} {{ vgs_step }}
  wrdata vds_$vd {% for d in devices %}{% for q in params %}@m.{{ d.inst }}.m{{ d.model }}[{{ q }}] {% endfor %}{% endfor %}
  destroy all
end
echo "gmid: done {{ corner }}"
rusage time
quit
.endc
.end
