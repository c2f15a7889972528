* {{ generated }}
* gp_ain: bond pad, primary diodes to both rails, Riso to CORE and secondary diodes at CORE
.subckt gp_ain PAD CORE VDD VSS
{%- for diode in diodes %}
XD{{ diode.name }} {{ diode.anode }} {{ diode.cathode }} {{ diode.device }} area={{ diode.area }} perim={{ diode.perim }}
{%- endfor %}
XRISO PAD CORE VSS {{ riso_device }} l={{ riso_l_um }}
.ends gp_ain
