"""Tests of benches/bench.py: the hold capacitor and the held nodes' devices found in a netlist."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench  # noqa: E402

CORE_PORTS = open(os.path.join(ROOT, "cells", "amalf_core.spice")).read().split(".subckt amalf_core")[1]
CORE_PORTS = " ".join(w for w in CORE_PORTS.split("\n.ends")[0].replace("\n+", " ").split("\n")[0].split())


def netlist(tmp_path, body):
    """A netlist file of amalf_core with the given body (extracted-style, flat) and its neighbours."""
    p = tmp_path / "cells.spice"
    p.write_text(f".subckt amalf_core {CORE_PORTS}\n{body}\n.ends\n"
                 ".subckt amalf_buf VDD VSS INP OUT IB\nxm1 o1 INP tl VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    return str(p)


FLAT = """X0 x VIN cap_cmim l=57.74u w=57.74u
X1 a P1B x w1 sg13_hv_pmos w=0.3u l=0.4u
X2 Y P3 x VSS sg13_hv_nmos w=0.3u l=0.45u
X3 tn1 x xea1_tail xea1_tail sg13_hv_pmos w=10u l=2u
X4 EO1 IB1 VDD VDD sg13_hv_pmos w=2u l=4u
Cw1 x VSS 1f"""


def test_flat_core_names(tmp_path):
    cap, terms = bench.names(netlist(tmp_path, FLAT))
    assert cap == "xana.xcore.x0"
    assert terms == ["@n.xana.xcore.x1.nsg13_hv_pmos[ise]",
                     "@n.xana.xcore.x2.nsg13_hv_nmos[ide]", "@n.xana.xcore.x2.nsg13_hv_nmos[ise]",
                     "@n.xana.xcore.x3.nsg13_hv_pmos[ige]",
                     "@n.xana.xbuf.xm1.nsg13_hv_nmos[ige]"]     # the buffer's input on Y


def test_hierarchical_core_names(tmp_path):
    body = ("xsmp x VIN Y sub\n.ends\n.subckt sub X VIN Y\nxc X VIN cap_cmim w=1u l=1u\n"
            "xs3n Y P3 X VSS sg13_hv_nmos w=0.3u l=0.45u")
    cap, terms = bench.names(netlist(tmp_path, body))
    assert cap == "xana.xcore.xsmp.xc"
    assert "@n.xana.xcore.xsmp.xs3n.nsg13_hv_nmos[ide]" in terms


def test_no_hold_capacitor_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="0 capacitors"):
        bench.names(netlist(tmp_path, FLAT.replace("X0 x VIN", "X0 x VSS")))


def test_two_hold_capacitors_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="2 capacitors"):
        bench.names(netlist(tmp_path, FLAT + "\nX9 VIN x cap_cmim l=1u w=1u"))


def test_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "bench.py"), "benches/hold.sp"],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 1 and "not run by signoff" in r.stderr


def test_sourced_script_inlined(tmp_path):
    script = tmp_path / "solve.sp"
    script.write_text("*ng_script\n* one state\nforeach aid $aids\n  op\nend\n")
    assert bench.inline_script(str(script), "  ") == ["  * one state\n", "  foreach aid $aids\n",
                                                      "    op\n", "  end\n"]


def test_script_sourced_by_a_script_inlined(tmp_path):
    inner = tmp_path / "solve.sp"
    inner.write_text("*ng_script\nop\n")
    outer = tmp_path / "follow.sp"
    outer.write_text(f"*ng_script\nif $hit eq 0\n  source {inner}\nend\n")
    assert bench.inline_script(str(outer), "  ") == ["  if $hit eq 0\n", "    op\n", "  end\n"]


def test_sourced_file_not_a_script_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a netlist, not a script\nr1 a 0 1k\n")
    with pytest.raises(bench.BenchError, match="not an ngspice script"):
        bench.inline_script(str(deck), "")
