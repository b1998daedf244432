* {{ name }}: {{ about }}
* Written by python -m tauquench.primitives --kit {{ kit }} from {{ family }}.py; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ device.model }} w={{ device.w | um }}{{ unit }} l={{ device.l | um }}{{ unit }} {{ fingers }}={{ device.nf }} m={{ device.m }}
{% endfor -%}
.ends
