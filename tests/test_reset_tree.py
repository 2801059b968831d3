import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import reset_tree  # noqa: E402
from reset_tree import NetlistError  # noqa: E402

LIBERTY = """library (small) {
  cell (dfr) {
    area : 10;
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (buf) {
    pin (X) {
      direction : "output";
      function : "A";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (inv) {
    pin (Y) {
      direction : "output";
      function : "!A";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (diode) {
    pin (A) {
      direction : "input";
    }
  }
}
"""


def flop(name, d, q, reset):
    return f"""  (* src = "trim_sar.sv:40.3" *)
  dfr \\{name}$_DFF_PN0_  (
    .CLK(clk),
    .D({d}),
    .Q({q}),
    .RESET_B({reset})
  );
"""


def netlist(search_reset="\\reset_sync[1] ", extra="", first_load="\\enable_sync[0] "):
    text = """module trim_sar(clk, rst_n, enable, override_en, done);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input enable;
  input override_en;
  output done;
  wire done;
  wire \\reset_sync[0] ;
  wire \\reset_sync[1] ;
  wire \\enable_sync[0] ;
  wire \\enable_sync[1] ;
  wire \\override_sync[0] ;
  wire \\override_sync[1] ;
  wire _001_;
"""
    text += flop("reset_sync[0]", "1'h1", "\\reset_sync[0] ", "_001_")
    text += flop("reset_sync[1]", "\\reset_sync[0] ", "\\reset_sync[1] ", "rst_n")
    text += flop("enable_sync[0]", "enable", "\\enable_sync[0] ", "rst_n")
    text += flop("enable_sync[1]", first_load, "\\enable_sync[1] ", "rst_n")
    text += flop("override_sync[0]", "override_en", "\\override_sync[0] ", "rst_n")
    text += flop("override_sync[1]", "\\override_sync[0] ", "\\override_sync[1] ", "rst_n")
    text += flop("step[0]", "\\enable_sync[1] ", "done", search_reset)
    text += "  buf input1 (\n    .A(rst_n),\n    .X(_001_)\n  );\n"
    text += "  diode antenna1 (\n    .A(rst_n)\n  );\n"
    text += extra
    return text + "endmodule\n"


def run(tmp_path, text):
    liberty = tmp_path / "cells.lib"
    liberty.write_text(LIBERTY)
    path = tmp_path / "netlist.v"
    path.write_text(text)
    cells = reset_tree.read_liberty(str(liberty))
    return reset_tree.check(cells, *reset_tree.read_netlist(str(path)))


def test_liberty_reader_finds_the_clear_pin_and_a_buffer(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text(LIBERTY)
    cells = reset_tree.read_liberty(str(liberty))
    assert cells["dfr"]["clear"] == "RESET_B"
    assert cells["dfr"]["inputs"] == {"CLK", "D", "RESET_B"}
    assert reset_tree.is_buffer(cells["buf"])
    assert not reset_tree.is_buffer(cells["inv"])


def test_good_netlist_passes_through_a_buffer(tmp_path):
    problems, reached = run(tmp_path, netlist())
    assert problems == []
    assert reached == 6


def test_search_register_on_raw_reset_fails(tmp_path):
    problems, reached = run(tmp_path, netlist(search_reset="rst_n"))
    assert len(problems) == 1
    assert "step[0]$_DFF_PN0_.RESET_B" in problems[0]


def test_first_stage_with_a_second_load_fails(tmp_path):
    extra = "  inv spy (\n    .A(\\enable_sync[0] ),\n    .Y(_002_)\n  );\n"
    problems, _ = run(tmp_path, netlist(extra=extra))
    assert len(problems) == 1
    assert problems[0].startswith("enable_sync[0]") and "spy.A" in problems[0]


def test_first_stage_bypassed_fails(tmp_path):
    problems, _ = run(tmp_path, netlist(first_load="enable"))
    assert any(problem.startswith("enable_sync[0]") and "nothing" in problem for problem in problems)


def test_reset_through_an_inverter_fails(tmp_path):
    extra = "  inv flip (\n    .A(rst_n),\n    .Y(_003_)\n  );\n"
    problems, _ = run(tmp_path, netlist(extra=extra))
    assert problems == ["rst_n reaches flip.A (inv), not a synchroniser's reset pin"]


def test_missing_synchroniser_flop_fails(tmp_path):
    text = netlist().replace("\\override_sync[1] ", "_009_")
    with pytest.raises(NetlistError, match="override_sync\\[1\\]"):
        run(tmp_path, text)


def test_unknown_cell_fails(tmp_path):
    extra = "  nokit_buf x1 (\n    .A(rst_n),\n    .X(_004_)\n  );\n"
    with pytest.raises(NetlistError, match="not in the Liberty"):
        run(tmp_path, netlist(extra=extra))


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="can't read"):
        run(tmp_path, netlist(extra="  dfr (\n  );\n"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        reset_tree.read_netlist(str(tmp_path / "absent.v"))
