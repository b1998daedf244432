{% macro lists(pairs) -%}
{% if pairs -%}
* STRESS PAIRS
* The deck lists every net pair across which a device of the cell has Vgs, Vgd or Vds in
* {{ pairs.file }}, and after each run writes the pairs' probes to a file that it names there.
* The post script takes each pair's extremes from these files with the cell's netlist.
* The probes go to a binary raw file, which keeps every value exactly and reads fastest.
echo "{{ pairs.header }} {{ pairs.count }}" > {{ pairs.file }}
{%- for net_a, net_b, probe_a, probe_b in pairs.rows %}
echo "{{ net_a }} {{ net_b }} {{ probe_a }} {{ probe_b }}" >> {{ pairs.file }}
{%- endfor %}
{%- endif %}
{%- endmacro %}

{% macro sweep(pairs, run) -%}
{% if pairs -%}
* stress probes of run {{ run }}
set filetype=binary
write {{ pairs.waves(run) }} {{ pairs.vectors | join(" ") }}
echo "{{ pairs.run_tag }} {{ run }} {{ pairs.waves(run) }}" >> {{ pairs.file }}
{%- endif %}
{%- endmacro %}
