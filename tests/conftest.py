import os

# Every tool call of the kit runs on the IHP kit; the machine default PDK is sky130A.
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
