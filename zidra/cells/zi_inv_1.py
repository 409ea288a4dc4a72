from zidra import template

PINS = {"i": "A", "nq": "Y", "vdd": "VDD", "vss": "VSS"}
FUNCTION = {"Y": "!A"}


def generate(factory):
    return factory.getcreate_cell(name="zi_inv_1", cell_class=template.Inv, drive=1)
