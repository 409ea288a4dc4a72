from zidra import template

PINS = {"one": "HI", "zero": "LO", "vdd": "VDD", "vss": "VSS"}
FUNCTION = {"HI": "1", "LO": "0"}


def generate(factory):
    return factory.getcreate_cell(
        name="zi_tie", cell_class=template.Tie, zero_pin=True, one_pin=True,
    )
