import pytest

from ravix.bench import (BenchError, build_deck, check_log, read_measures, set_control, set_method,
                         settings_from_environment)

LOG = """
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Transient op finished successfully
No. of Data Rows : 29151
window_start        =  1.025750e-06
window_end          =  5.025750e-06
supply_w            =  1.912000e-03 from=  1.025750e-06 to=  5.025750e-06
refp_w              = -4.1e-5 from=  1.025750e-06 to=  5.025750e-06
"""


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "root"
    (root / "levels").mkdir(parents=True)
    (root / "levels" / "top.spice").write_text(".include $ROOT/levels/leaf.spice\n.subckt top a\n.ends\n")
    (root / "levels" / "leaf.spice").write_text(".subckt leaf a\nalogic a b m\n.model m d_cosim simulation=\"$ROOT/build/x.so\"\n.ends\n")
    template = root / "deck.sp"
    template.write_text("Deck title\n.param vin_fs=0\n.include $ROOT/levels/top.spice\n.include /elsewhere/lib.spice\n"
                        "xtop a top\n.control\nrun\n.endc\n.end\n")
    run = tmp_path / "run"
    header = tmp_path / "header.sp"
    header.write_text(".lib models.lib mos_tt\n.param vdd=1.2\n.include /kit/sg13g2_stdcell.spice\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt ravix_bias vdd vss vbn vbp\n.ends\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run),
               "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SIGNOFF_VIN_FS": "-0.5"}
    return root, template, environ


def test_deck_order_and_substitution(project):
    root, template, environ = project
    settings = settings_from_environment(environ)
    assert settings.folder.is_dir() and settings.values["vin_fs"] == "-0.5"
    lines = build_deck(template, settings, params=[("vin_fs", "-0.5")], root=root).splitlines()

    assert lines[0] == "Deck title"
    assert lines[1] == f".include {environ['SIGNOFF_HEADER']}"
    assert lines[2] == f".include {environ['SIGNOFF_NETLIST']}"
    assert not any("$ROOT" in line for line in lines)
    assert not any("levels/" in line for line in lines)
    assert f'simulation="{root}/build/x.so"' in "\n".join(lines)
    assert lines.index(".subckt leaf a") < lines.index(".subckt top a") < lines.index("xtop a top")
    assert ".include /elsewhere/lib.spice" in lines
    assert lines[-3:] == [".endc", ".param vin_fs=-0.5", ".end"]
    assert sum(line.strip() == ".end" for line in lines) == 1


def test_kit_cells_follow_netlist(project, monkeypatch):
    root, template, environ = project
    monkeypatch.setenv("PDK_ROOT", "/kit")
    settings = settings_from_environment(environ)
    kit = "/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    # A netlist with some of the kit's cells still gets the library, after it
    settings.netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    lines = build_deck(template, settings, root=root).splitlines()
    assert lines[3] == f".include {kit}"

    # A header that includes the library already gets no second copy
    settings.header.write_text(f".lib models.lib mos_tt\n.include {kit}\n")
    assert not any(kit in line for line in build_deck(template, settings, root=root).splitlines())


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment_raises(project, name):
    _, _, environ = project
    del environ[name]
    with pytest.raises(BenchError):
        settings_from_environment(environ)


def test_missing_files_raise(project, tmp_path):
    root, template, environ = project
    with pytest.raises(BenchError):
        settings_from_environment(dict(environ, SIGNOFF_NETLIST=str(tmp_path / "none.sp")))
    with pytest.raises(BenchError):
        settings_from_environment(dict(environ, SIGNOFF_VDD="high"))
    (root / "levels" / "leaf.spice").unlink()
    with pytest.raises(BenchError):
        build_deck(template, settings_from_environment(environ), root=root)


def test_measures():
    values = read_measures(LOG, ["window_start", "supply_w", "refp_w"])
    assert values == {"window_start": 1.02575e-06, "supply_w": 1.912e-03, "refp_w": -4.1e-5}
    with pytest.raises(BenchError, match="vocm_w"):
        read_measures(LOG, ["supply_w", "vocm_w"])


def test_clean_log_passes():
    check_log(LOG)


@pytest.mark.parametrize("line", [
    "Error: measure  supply_w  avg(TRIG) : no such vector",
    " meas tran window_end when v(frame)=vexprint2 fall=12 td=110n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1e-21: cause unrecorded.",
    "Transient solution failed -",
    "ERROR: (internal)  This pointer is not owned",
])
def test_faulty_log_raises(line):
    with pytest.raises(BenchError):
        check_log(LOG + line + "\n")


def test_set_control_changes_one_line():
    text = ".control\nset xtrtol=35\nset wr_vecnames\nrun\n.endc\n"
    assert set_control(text, "xtrtol", "7") == ".control\nset xtrtol=7\nset wr_vecnames\nrun\n.endc\n"
    for garbled in (".control\nrun\n.endc\n", ".control\nset xtrtol=35\nset xtrtol=7\n.endc\n"):
        with pytest.raises(BenchError):
            set_control(garbled, "xtrtol", "7")


def test_set_method_changes_the_shunt_option_line():
    text = "* a\n.option rshunt=1e12 method=trap\n.tran 1n 1u\n"
    assert set_method(text, "gear") == "* a\n.option rshunt=1e12 method=gear\n.tran 1n 1u\n"
    for garbled in ("* a\n.option rshunt=1e12\n", "* a\n.option rshunt=1e12 method=trap\n.option rshunt=1e12 method=gear\n"):
        with pytest.raises(BenchError):
            set_method(garbled, "gear")


# PARALLEL FINGERS
FINGERS = """* extracted
.subckt amp vdd vss a b out
X0 out a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 vss a out vss sg13_lv_nmos ad=3p pd=12u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 out b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 out a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X4 out a vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
+ m=1
X5 out a vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 out vss 1f
.ends
.subckt other a
X0 a a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
.ends
"""


def _devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and any(w.startswith("sg13_lv") for w in words):
            nets = tuple(w for w in words[1:] if "=" not in w)
            found.setdefault(nets, []).append(dict(w.split("=", 1) for w in words if "=" in w))
    return found


def test_fingers_that_share_every_net_and_size_merge_with_mean_areas():
    from ravix.bench import merge_fingers
    text, before, after = merge_fingers(FINGERS)
    devices = _devices(text)
    # X0 and X1 are one device drawn either way round; their drain is out: ad (1p + 1p) / 2, as (2p + 3p) / 2
    merged = devices[("out", "a", "vss", "vss", "sg13_lv_nmos")]
    assert len(merged) == 2                           # the 4 um finger stays apart
    pair = next(p for p in merged if p["w"] == "2u")
    assert pair["m"] == "2"
    assert float(pair["ad"]) == pytest.approx(1e-12) and float(pair["as"]) == pytest.approx(2.5e-12)
    assert float(pair["pd"]) == pytest.approx(4e-6) and float(pair["ps"]) == pytest.approx(10e-6)
    assert len(devices[("out", "b", "vss", "vss", "sg13_lv_nmos")]) == 1
    # a line continued with + is left as it is; the subcircuits stay apart; other elements are kept
    assert "X4 out a vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0\n+ m=1" in text
    assert "C0 out vss 1f" in text and text.count(".ends") == 2
    assert (before, after) == (6, 5)


def test_fingers_are_not_merged_in_a_mismatch_run():
    from ravix.bench import merge_fingers
    with pytest.raises(BenchError, match="nominal"):
        merge_fingers(".lib models.lib mos_tt_mismatch\n" + FINGERS)
    with pytest.raises(BenchError, match="nominal"):
        merge_fingers(FINGERS, header="* tt sample 3\n.lib cornerMOSlv.lib mos_tt_mismatch\n")


def test_fingers_with_a_missing_area_fail():
    from ravix.bench import merge_fingers
    text = FINGERS.replace("X1 vss a out vss sg13_lv_nmos ad=3p pd=12u as=1p", "X1 vss a out vss sg13_lv_nmos pd=12u as=1p")
    with pytest.raises(BenchError, match="lack"):
        merge_fingers(text)
