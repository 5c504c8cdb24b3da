"""MOS primitive test sheet"""

from sizer.layout import sheet
from sizer.layout.rules import TEXT


def test_sheet_netlist_has_one_device_for_each_gate():
    print("counting the sheet's devices against its chains")
    lines = sheet.netlist_lines()
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == sum(len(gates) for _, _, gates, _ in sheet.CHAINS)


def test_sheet_ports_are_the_contacted_diffusions_gates_and_supplies():
    print("reading the sheet's ports")
    header = next(line for line in sheet.netlist_lines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    assert ports[-2:] == ["VDD", "VSS"]
    assert "nd_d1" not in ports
    assert "nd_d2" in ports and "pb_g2" in ports
    assert len(ports) == len(set(ports))


def test_sheet_draws_every_gate():
    print("drawing the sheet and counting its gate labels")
    cell = sheet.build()
    names = [lab.text for lab in cell.labels if (lab.layer, lab.texttype) == TEXT]
    assert len(names) == sum(len(gates) for _, _, gates, _ in sheet.CHAINS)
