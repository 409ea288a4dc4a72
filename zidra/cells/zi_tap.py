from zidra import template

PINS = {"vdd": "VDD", "vss": "VSS"}
FUNCTION = {}


def generate(factory):
    return factory.getcreate_cell(
        name="zi_tap", cell_class=template.Tap, width=2,
    )
