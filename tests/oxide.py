import re

# toxo and lov from sg13g2_moshv_parm.lib, lov as extracted (pre_layout=0)
OXIDE = {"sg13_hv_nmos": 7.4256e-9, "sg13_hv_pmos": 6.945e-9}
OVERLAP = {"sg13_hv_nmos": 6.3866e-8 - 1e-8, "sg13_hv_pmos": 3.471e-8 - 2.4e-8}
PERMITTIVITY = 3.9*8.8541878e-12


def gated_devices(text: str, pin: str) -> list[tuple[str, float, float]]:
    """Model, width and length in m of every finger of an extracted netlist whose gate is the pin."""
    found = re.findall(rf"^X\S+ \S+ {pin} \S+ \S+ (sg13_hv_[np]mos) .*?\bw=([\d.]+)u l=([\d.]+)u", text, re.MULTILINE)
    return [(model, float(width)*1e-6, float(length)*1e-6) for model, width, length in found]


def gate_estimate(text: str, pin: str, overlaps: int, doubled: str | None = None) -> float:
    """Full oxide of the pin's gates with the given number of overlaps each, and its wiring
    capacitance, counted twice towards the net named doubled."""
    estimate = sum(PERMITTIVITY/OXIDE[model]*width*(length + overlaps*OVERLAP[model])
                   for model, width, length in gated_devices(text, pin))
    for first, second, value in re.findall(r"^C\S+ (\S+) (\S+) (\S+)$", text, re.MULTILINE):
        if pin in (first, second):
            estimate += float(value)*(2 if doubled in (first, second) else 1)
    return estimate
