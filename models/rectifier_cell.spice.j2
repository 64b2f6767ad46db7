* rectifier — behavioural model (models/rectifier.va, compiled to {{ osdi }}), parameters fitted by
* aver_rect/model.py from the transistor-level tables ({{ source }}).
* Pins as cells/rectifier.spice: RFP RFN VOUT VSS.
.subckt rectifier RFP RFN VOUT VSS
NRECT RFP RFN VOUT VSS rectva
.model rectva rectifier_va {% for k, v in params.items() %}{{ k }}={{ '%.9g' % v }} {% endfor %}
.ends rectifier
