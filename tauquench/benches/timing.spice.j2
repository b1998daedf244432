{% macro grid(name, start, offsets) -%}
V{{ name }} {{ name }} 0 pwl(0 0{% for offset in offsets %} {{ '{' }}{{ start }}{{ offset }}{{ '}' }} {{ loop.index0 % 2 }}{% endfor %})
R{{ name }} {{ name }} 0 1meg
{%- endmacro %}
