from zidra import template

PINS = {"vdd": "VDD", "vss": "VSS"}
FUNCTION = {}


def generate(factory):
    return factory.getcreate_cell(name="zi_fill_1", cell_class=template.Fill, width=1)
