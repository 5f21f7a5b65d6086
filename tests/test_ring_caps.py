import pytest

import ring_caps

BODY = "X0 VIN CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nC0 CLK VSS 1.5f\nC1 TRIM3 a_1_2# 0.25p\n"
NETS = " ".join(ring_caps.PORTS)


def test_ports_come_from_the_labelled_nets():
    text = ".subckt badstep_ring\n" + BODY + f"* {NETS}\n.ends\n"
    out = ring_caps.reorder(text)
    assert out.startswith(".subckt badstep_ring " + " ".join(ring_caps.PORTS) + "\n")
    assert BODY in out


def test_a_port_missing_from_the_nets_fails():
    text = ".subckt badstep_ring\n" + BODY + "* " + NETS.replace("TRIM7 ", "") + "\n.ends\n"
    with pytest.raises(RuntimeError, match="TRIM7"):
        ring_caps.reorder(text)
    with pytest.raises(RuntimeError):
        ring_caps.reorder(".subckt other\n" + BODY + ".ends\n")


def test_capacitance_adds_every_capacitor_in_its_unit():
    assert ring_caps.capacitance(BODY) == pytest.approx(1.5e-15 + 0.25e-12)
    assert ring_caps.capacitance("C9 a b 2e-15\n") == pytest.approx(2e-15)
    with pytest.raises(ValueError):
        ring_caps.capacitance("C9 a b twof\n")
