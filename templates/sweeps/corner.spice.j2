.lib {{ models }} {{ corner.process }}
* ngspice keeps the last definition of a .param, so the corner's resistor and
* capacitor files must follow the .lib line, whose own files set them nominal
{%- for path in corner_files %}
.include {{ path }}
{%- endfor %}
.option temp={{ corner.temp }}
