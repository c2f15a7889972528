* {{ title }}, in one net of Magic's rc extraction
* {{ generated }}
* Magic writes fixed resistors with no corner, so no model header is read.
.include {{ network }}
V{{ port }} {{ port }} 0 0
{%- for node in contacts %}
Itap{{ loop.index }} 0 {{ node }} {{ current }}
{%- endfor %}
.option klu
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
{%- for figure, node in probes %}
let {{ figure }} = v({{ node | lower }})
print {{ figure }}
{%- endfor %}
.endc
.end
