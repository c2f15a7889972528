.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
* each point clears the last point's vectors first, so that a failed
* measure cannot leave the last point's value in place
{%- for point in points %}

* point {{ loop.index0 }}
unlet {% for name, expression in vectors %}{{ name }} {% endfor %}{% for name in figures %}{{ name }} measured_{{ name }} {% endfor %}last_time
destroy all
{%- if not loop.first %}
{%- for name, value in point.items() %}
alterparam {{ name }} = {{ value }}
{%- endfor %}
reset
{%- endif %}
echo point = {{ loop.index0 }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
{%- for name, expression in vectors %}
let {{ name }} = {{ expression }}
{%- endfor %}
{%- for measure in measures %}
meas tran measured_{{ measure.name }} {{ measure.kind }} {{ measure.expression }} from={{ '%g'|format(measure.start) }} to={{ '%g'|format(measure.end) }}
let {{ measure.name }} = measured_{{ measure.name }}
{%- endfor %}
let last_time = time[length(time)-1]
{%- for name in figures %}
print {{ name }}
{%- endfor %}
print last_time
{%- endfor %}
.endc
