{% macro lists(pairs) -%}
{% if pairs -%}
* STRESS PAIRS
* After each run the deck appends the highest and lowest difference of every net pair across which a
* device of the cell has Vgs, Vgd or Vds, and the time of the largest magnitude, to {{ pairs.file }}.
* The post script reads them with the cell's netlist.
set stress_net_a = ( {{ pairs.net_a | join(" ") }} )
set stress_net_b = ( {{ pairs.net_b | join(" ") }} )
set stress_probe_a = ({% for probe in pairs.probe_a %} "{{ probe }}"{% endfor %} )
set stress_probe_b = ({% for probe in pairs.probe_b %} "{{ probe }}"{% endfor %} )
echo "{{ pairs.header }} {{ pairs.count }}" > {{ pairs.file }}
{%- endif %}
{%- endmacro %}

{% macro sweep(pairs, run) -%}
{% if pairs -%}
* stress pairs of run {{ run }}
let stressindex = 1
while stressindex le {{ pairs.count }}
  set stress_a = $stress_probe_a[$&stressindex]
  set stress_b = $stress_probe_b[$&stressindex]
  set stress_na = $stress_net_a[$&stressindex]
  set stress_nb = $stress_net_b[$&stressindex]
  let stress_d = $stress_a - $stress_b
  let stress_high = vecmax(stress_d)
  let stress_low = vecmin(stress_d)
  let stress_size = abs(stress_d)
  let stress_at = vecmax((stress_size ge vecmax(stress_size))*time)
  echo "{{ run }} $stress_na $stress_nb $&stress_high $&stress_low $&stress_at" >> {{ pairs.file }}
  let stressindex = stressindex + 1
end
{%- endif %}
{%- endmacro %}
