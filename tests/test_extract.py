import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import extract  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "extract.py")


@pytest.fixture(scope="module")
def kit():
    return extract.KitFringe(extract.kit_models_dir())


def merged(case, kit):
    with open(os.path.join(CASES, case + ".spice")) as handle:
        return extract.merge_netlist(handle.read(), kit, case)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[1:5], params)
    return found


def value(params, name):
    return extract.spice_number(params[name])


def fringe_caps(text):
    caps = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cfringe_"):
            caps[words[0]] = (words[1], words[2], extract.spice_number(words[3]))
    return caps


# MERGING
def test_equal_width_fingers_in_both_orientations_merge(kit):
    text, before, after, _ = merged("fingers", kit)
    assert (before, after) == (6, 3)
    found = devices(text)
    nodes, params = found["X0"]
    assert nodes == ["d", "g", "s", "b"]
    assert value(params, "w") == pytest.approx(6e-6)
    assert value(params, "ad") == pytest.approx(1.35e-12)
    assert value(params, "as") == pytest.approx(2.7e-12)
    assert value(params, "pd") == pytest.approx(7.5e-6)
    assert value(params, "ps") == pytest.approx(10.5e-6)
    assert value(params, "l") == pytest.approx(0.13e-6)
    assert params["ng"] == "3"
    assert params["pre_layout"] == "0"
    assert value(found["X4"][1], "w") == pytest.approx(1e-6)
    assert found["X4"][1]["ng"] == "2"


def test_unequal_width_fingers_stay_apart(kit):
    text, _, _, _ = merged("fingers", kit)
    found = devices(text)
    assert {"X0", "X3", "X4"} <= set(found)
    assert not {"X1", "X2", "X5"} & set(found)
    assert value(found["X3"][1], "w") == pytest.approx(1e-6)
    assert found["X3"][1]["ng"] == "1"


def test_other_length_gate_model_bulk_or_nets_stay_apart(kit):
    text, before, after, fringe = merged("apart", kit)
    assert (before, after, fringe) == (6, 6, 0.0)
    found = devices(text)
    assert all(found[f"X{index}"][1]["ng"] == "1" for index in range(6))
    assert value(found["X1"][1], "l") == pytest.approx(0.26e-6)
    assert not fringe_caps(text)


def test_capacitances_are_kept(kit):
    text, _, _, _ = merged("fingers", kit)
    assert "C0 d s 1.5e-15" in text
    text, _, _, _ = merged("apart", kit)
    found = devices(text)
    assert {"X6", "X7", "Cw0", "Cw1"} <= set(found)
    assert "Cw1 g s 3e-16" in text


# FRINGE PUT BACK
# Per side, (ng - 1) fingers of the kit's cfrw over 1 um times the finger's
# capacitance width, w/ng plus dwq of the card.
def test_nmos_fringe_of_merged_fingers(kit):
    text, _, _, fringe = merged("fingers", kit)
    caps = fringe_caps(text)
    assert set(caps) == {"Cfringe_X0_gd", "Cfringe_X0_gs", "Cfringe_X4_gd", "Cfringe_X4_gs"}
    assert caps["Cfringe_X0_gd"][:2] == ("g", "d")
    assert caps["Cfringe_X0_gs"][:2] == ("g", "s")
    expected = 2e-16 * (2.0 - 0.01) * 2
    assert caps["Cfringe_X0_gd"][2] == pytest.approx(expected, rel=1e-4)
    assert caps["Cfringe_X0_gs"][2] == pytest.approx(expected, rel=1e-4)
    assert caps["Cfringe_X4_gd"][2] == pytest.approx(2e-16 * (0.5 - 0.01), rel=1e-4)
    assert fringe == pytest.approx(2 * (expected + 2e-16 * 0.49), rel=1e-4)


def test_pmos_fringe_of_merged_fingers(kit):
    text, before, after, fringe = merged("pmos_fingers", kit)
    assert (before, after) == (4, 1)
    caps = fringe_caps(text)
    expected = 1e-16 * (3.0 + 0.015) * 3
    assert caps["Cfringe_X0_gd"][2] == pytest.approx(expected, rel=1e-4)
    assert caps["Cfringe_X0_gs"][2] == pytest.approx(expected, rel=1e-4)
    assert fringe == pytest.approx(2 * expected, rel=1e-4)


def test_rf_instance_reads_the_rf_card(kit):
    text, _, _, _ = merged("rf_fingers", kit)
    caps = fringe_caps(text)
    expected = 1e-18 * (2.0 - 0.01 + 0.48062) * 2
    assert caps["Cfringe_X0_gd"][2] == pytest.approx(expected, rel=1e-4)


def test_drawn_cg_against_separate_fingers(kit):
    separate = kit.finger_fringe("sg13_lv_nmos", {"w": 2.25e-6, "l": 0.13e-6, "ng": 1, "as": 1e-12, "pre_layout": 0})
    merged_device = kit.finger_fringe("sg13_lv_nmos", {"w": 144e-6, "l": 0.13e-6, "ng": 64, "as": 1e-12, "pre_layout": 0})
    gap = 2 * (64 * separate[0] - merged_device[0])
    assert gap == pytest.approx(2 * 2e-16 * 144 * (1 - 1 / 64) * (2.24 / 2.25), rel=1e-4)


def test_every_kit_definition_is_read(kit):
    for subckt in ("sg13_lv_nmos", "sg13_lv_pmos"):
        definitions = kit.definitions_of(subckt)
        assert len(definitions) >= 2
        assert len({os.path.basename(path) for definition in definitions for path in definition.includes}) == 1


def test_fringe_is_added_once_per_side_on_shorted_dummies(kit):
    text = (".subckt dummy s g\n"
            "X0 s s s s sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0\n"
            "X1 s s s s sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0\n"
            ".ends dummy\n")
    merged_text, _, after, fringe = extract.merge_netlist(text, kit, "dummy")
    assert after == 1
    assert fringe == 0.0
    assert not fringe_caps(merged_text)


# KIT FILES
CARD = """.model fake_nmos_psp psp103va type = +1
+ swgeo = 1.0 swjunasym = 0.0 wvaro = 0.0 dwq = -1e-08
+ cfrw = {cfrw}
.model fake_nmos_psp_rf pspnqs103va type = +1
+ swgeo = 1.0 swjunasym = 0.0 wvaro = 0.0 dwq = -1e-08
+ cfrw = '4e-16 / ng'
"""
SUBCKT = """* made-up kit, latin-1 comment \xb5m
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 as=0 rfmode=0 pre_layout=1
.include {parm}
.if (rfmode == 0)
    Nsg13_lv_nmos d g s b fake_nmos_psp w=w l=l nf='ng'
.else
    Nsg13_lv_nmos d g s b fake_nmos_psp_rf w=w l=l nf='ng'
.endif
.ends
"""
FINGER = {"w": 2e-6, "l": 0.13e-6, "ng": 1, "as": 1e-12, "pre_layout": 0}


def fake_kit(folder, cfrw="'2e-16 / ng'", parm="parm.lib", mismatch_cfrw=None):
    folder.mkdir(exist_ok=True)
    (folder / "parm.lib").write_text(CARD.format(cfrw=cfrw), encoding="latin-1")
    (folder / "mod.lib").write_text(SUBCKT.format(parm=parm), encoding="latin-1")
    if mismatch_cfrw is not None:
        (folder / "parm_mismatch.lib").write_text(CARD.format(cfrw=mismatch_cfrw), encoding="latin-1")
        (folder / "mod_mismatch.lib").write_text(SUBCKT.format(parm="parm_mismatch.lib"), encoding="latin-1")
    return extract.KitFringe(str(folder))


def test_fake_kit_reads_both_forms(tmp_path):
    kit = fake_kit(tmp_path / "kit", mismatch_cfrw="'2e-16/ng'")
    assert kit.finger_fringe("sg13_lv_nmos", FINGER)[0] == pytest.approx(2e-16 * 1.99)
    assert kit.finger_fringe("sg13_lv_nmos", dict(FINGER, rfmode=1))[0] == pytest.approx(4e-16 * 1.99)


@pytest.mark.parametrize("cfrw", ["'2e-16 / ngg'", "'2e-16 /'", "'(2e-16 / ng'", "2e-16x",
                                  "'sg13g2_lv_nmos_cfrw * 2e-16 / ng'"])
def test_garbled_fringe_fails(tmp_path, cfrw):
    kit = fake_kit(tmp_path / "kit", cfrw=cfrw)
    with pytest.raises(extract.ExtractError):
        kit.finger_fringe("sg13_lv_nmos", FINGER)


def test_definitions_that_disagree_fail(tmp_path):
    kit = fake_kit(tmp_path / "kit", mismatch_cfrw="'3e-16 / ng'")
    with pytest.raises(extract.ExtractError, match="differs"):
        kit.finger_fringe("sg13_lv_nmos", FINGER)


def test_missing_fringe_parameter_fails(tmp_path):
    folder = tmp_path / "kit"
    fake_kit(folder)
    text = (folder / "parm.lib").read_text(encoding="latin-1").replace("+ cfrw = '2e-16 / ng'\n", "")
    (folder / "parm.lib").write_text(text, encoding="latin-1")
    with pytest.raises(extract.ExtractError, match="no cfrw"):
        extract.KitFringe(str(folder)).finger_fringe("sg13_lv_nmos", FINGER)


def test_missing_parameter_file_fails(tmp_path):
    kit = fake_kit(tmp_path / "kit", parm="noparm.lib")
    with pytest.raises(extract.ExtractError, match="noparm.lib"):
        kit.finger_fringe("sg13_lv_nmos", FINGER)


def test_missing_subckt_or_folder_fails(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    with pytest.raises(extract.ExtractError, match="sg13_lv_pmos"):
        kit.finger_fringe("sg13_lv_pmos", FINGER)
    with pytest.raises(extract.ExtractError):
        extract.KitFringe(str(tmp_path / "nokit"))


# BAD INPUT
@pytest.mark.parametrize("case", ["garbled_number", "no_length", "unterminated"])
def test_garbled_netlist_fails(case, kit):
    with pytest.raises(extract.ExtractError):
        merged(case, kit)


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path), str(tmp_path / "out"), "nocell"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nocell" in result.stderr
    assert not (tmp_path / "out" / "nocell.spice").exists()


def test_missing_kit_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, SCRIPT, CASES, str(tmp_path / "out"), "fingers"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "out" / "fingers.spice").exists()
    environment.pop("PDK_ROOT")
    result = subprocess.run([sys.executable, SCRIPT, CASES, str(tmp_path / "out"), "fingers"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_files_are_written(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, CASES, str(tmp_path), "fingers"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "6 MOS fingers into 3 devices, 1.79 fF of fringe added" in result.stdout
    text = (tmp_path / "fingers.spice").read_text()
    assert text.count("sg13_lv_nmos") == 3
    assert text.count("Cfringe_") == 4


# COMPARISON OF THE TWO CONV RUNS
def compare(merged_log, per_finger_log):
    return subprocess.run(["make", "-s", "--no-print-directory", "fringe-compare",
                           f"MERGED_LOG={os.path.join(CASES, merged_log)}",
                           f"PER_FINGER_LOG={os.path.join(CASES, per_finger_log)}"],
                          cwd=ROOT, capture_output=True, text=True)


def test_runs_that_agree_pass():
    result = compare("fringe_merged.log", "fringe_per_finger.log")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "gain_db      14.762       14.772       -0.010" in result.stdout
    assert "s11_db      -10.591      -10.598        0.007" in result.stdout


@pytest.mark.parametrize("other", ["fringe_gain_apart.log", "fringe_s11_apart.log"])
def test_runs_that_disagree_fail_in_both_orders(other):
    for logs in (("fringe_per_finger.log", other), (other, "fringe_per_finger.log")):
        result = compare(*logs)
        assert result.returncode != 0, result.stdout
        assert "FAIL" in result.stdout


@pytest.mark.parametrize("log", ["fringe_no_s11.log", "fringe_garbled.log", "fringe_twice.log", "nolog.log"])
def test_missing_or_garbled_figures_fail(log):
    for logs in (("fringe_merged.log", log), (log, "fringe_merged.log")):
        result = compare(*logs)
        assert result.returncode != 0, result.stdout
        assert "PASS" not in result.stdout


# GATE CAPACITANCE IN NGSPICE
# Each cell is probed twice at its bias, once with the AC source on the gate
# (Cgg) and once on one channel terminal (gate to that terminal), and read
# from the gate current at 2.4 GHz.
PROBE = """fringe probe
.lib {models}/cornerMOSlv.lib mos_tt
{netlist}
{instances}
.control
ac lin 1 2.4e9 2.4e9
{prints}
.endc
.end
"""


def probe(tmp_path, netlist, cells, bias, terminal):
    instances, prints = [], []
    for cell in cells:
        for drive in ("g", terminal):
            tag = f"{cell}_{drive}"
            instances.append(f"x{tag} {tag}_d {tag}_g {tag}_s {tag}_b {cell}")
            for node, level in bias.items():
                stimulus = " ac 1" if node == drive else ""
                instances.append(f"v{tag}_{node} {tag}_{node} 0 dc {level}{stimulus}")
            prints.append(f"let c_{tag} = -imag(i(v{tag}_g))/(2*pi*2.4e9)*1e15")
            prints.append(f"print c_{tag}")
    (tmp_path / "probe.sp").write_text(PROBE.format(models=extract.kit_models_dir(), netlist=netlist,
                                                    instances="\n".join(instances), prints="\n".join(prints)))
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}/psp103.osdi\n")
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("c_") and words[1] == "=":
            found[words[0][2:]] = float(words[2])
    assert len(found) == 2 * len(cells), result.stdout + result.stderr
    return found


def separate_fingers(name, model, count, width, length, junction):
    lines = [f".subckt {name} d g s b"]
    for index in range(count):
        drain, source = ("d", "s") if index % 2 == 0 else ("s", "d")
        lines.append(f"X{index} {drain} g {source} b {model} ad={junction}p pd={2 * width + 0.6:.4g}u "
                     f"as={junction}p ps={2 * width + 0.6:.4g}u w={width}u l={length}u pre_layout=0")
    return "\n".join(lines) + f"\n.ends {name}\n"


def test_small_cases_match_separate_fingers(tmp_path, kit):
    with open(os.path.join(CASES, "pmos_fingers.spice")) as handle:
        pmos = handle.read()
    with open(os.path.join(CASES, "fingers.spice")) as handle:
        nmos = handle.read().split("X3 ")[0] + ".ends fingers\n"
    netlist = (nmos.replace("fingers", "separate")
               + extract.merge_netlist(nmos, kit, "fingers")[0].replace("fingers", "merged"))
    found = probe(tmp_path, netlist, ["separate", "merged"], {"d": 0.54, "g": 0.77, "s": 0.19, "b": 0.0}, "d")
    assert found["merged_g"] == pytest.approx(found["separate_g"], rel=1e-3)
    assert found["merged_d"] == pytest.approx(found["separate_d"], rel=1e-3)
    netlist = (pmos.replace("pmos_fingers", "separate")
               + extract.merge_netlist(pmos, kit, "pmos_fingers")[0].replace("pmos_fingers", "merged"))
    found = probe(tmp_path, netlist, ["separate", "merged"], {"d": 0.54, "g": 0.3, "s": 1.2, "b": 1.2}, "d")
    assert found["merged_g"] == pytest.approx(found["separate_g"], rel=1e-3)
    assert found["merged_d"] == pytest.approx(found["separate_d"], rel=1e-3)


# The CG (64 x 2.25/0.13 um) at the conv operating point at tt: ncg 0.769 V,
# x 0.187 V, da 0.538 V. d is da here.
def test_cg_gate_capacitance(tmp_path, kit):
    separate = separate_fingers("cg_separate", "sg13_lv_nmos", 64, 2.25, 0.13, 0.43)
    merged_text = extract.merge_netlist(separate, kit, "cg")[0]
    bare = "\n".join(line for line in merged_text.splitlines() if not line.startswith("Cfringe_"))
    schematic = (".subckt cg_schematic d g s b\n"
                 "xcg d g s b sg13_lv_nmos w=144u l=0.13u ng=64 as=28.04p ad=27.36p ps=173.4u pd=168.3u\n"
                 ".ends cg_schematic\n")
    netlist = (separate + merged_text.replace("cg_separate", "cg_fringe") + "\n"
               + bare.replace("cg_separate", "cg_bare") + "\n" + schematic)
    found = probe(tmp_path, netlist, ["cg_separate", "cg_fringe", "cg_bare", "cg_schematic"],
                  {"d": 0.538, "g": 0.769, "s": 0.187, "b": 0.0}, "d")
    assert found["cg_separate_g"] == pytest.approx(174.9, abs=0.1)
    assert -found["cg_separate_d"] == pytest.approx(70.9, abs=0.1)
    assert found["cg_fringe_g"] == pytest.approx(found["cg_separate_g"], abs=0.01)
    assert found["cg_fringe_d"] == pytest.approx(found["cg_separate_d"], abs=0.01)
    assert found["cg_bare_g"] == pytest.approx(118.5, abs=0.1)
    assert -found["cg_bare_d"] == pytest.approx(42.7, abs=0.1)
    assert found["cg_schematic_g"] == pytest.approx(173.3, abs=0.1)
    assert -found["cg_schematic_d"] == pytest.approx(61.3, abs=0.1)


# One quad switch (8 x 5/0.13 um) on, gate 1.2 V, if_p 0.941 V, da 0.538 V.
# s is da here.
def test_switch_gate_capacitance(tmp_path, kit):
    separate = separate_fingers("sw_separate", "sg13_lv_nmos", 8, 5, 0.13, 1.0)
    merged_text = extract.merge_netlist(separate, kit, "sw")[0]
    bare = "\n".join(line for line in merged_text.splitlines() if not line.startswith("Cfringe_"))
    netlist = separate + merged_text.replace("sw_separate", "sw_fringe") + "\n" + bare.replace("sw_separate", "sw_bare")
    found = probe(tmp_path, netlist, ["sw_separate", "sw_fringe", "sw_bare"],
                  {"d": 0.941, "g": 1.2, "s": 0.538, "b": 0.0}, "s")
    assert found["sw_separate_g"] == pytest.approx(49.9, abs=0.1)
    assert -found["sw_separate_s"] == pytest.approx(29.5, abs=0.1)
    assert found["sw_fringe_g"] == pytest.approx(found["sw_separate_g"], abs=0.01)
    assert found["sw_fringe_s"] == pytest.approx(found["sw_separate_s"], abs=0.01)
    assert found["sw_bare_g"] == pytest.approx(36.0, abs=0.1)
    assert -found["sw_bare_s"] == pytest.approx(22.5, abs=0.1)
