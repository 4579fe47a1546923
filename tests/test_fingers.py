"""Merging the extracted MOS fingers."""

import pytest

from zamterm import fingers
from zamterm.measure import MeasureError

HEAD = "* test\n.subckt cell a b g vss\n"
TAIL = ".ends\n"


def devices(text):
    return [line.split() for line in text.splitlines()
            if len(line.split()) > 5 and line.split()[5].startswith("sg13_lv")]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_two_fingers_either_way_round_make_one_device():
    print("two 5 um fingers between a and b, the second turned round")
    text = (HEAD
            + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u as=1p ad=2p ps=3u pd=4u\n"
            + "X1 b g a vss sg13_lv_nmos w=5u l=0.13u as=2p ad=1p ps=4u pd=3u\n"
            + TAIL)
    merged, count = fingers.merge(text)
    (device,) = devices(merged)
    values = params(device)
    assert count == 1
    assert device[1:5] == ["a", "g", "b", "vss"]
    assert values["w"] == "10u" and values["ng"] == "2" and values["l"] == "0.13u"
    # drain a: 2p + 2p; source b: 1p + 1p
    assert values["ad"] == "4p" and values["as"] == "2p"
    assert values["pd"] == "8u" and values["ps"] == "6u"


@pytest.mark.parametrize("second", [
    "X1 a h b vss sg13_lv_nmos w=5u l=0.13u",
    "X1 a g b vss sg13_lv_nmos w=5u l=0.5u",
    "X1 a g c vss sg13_lv_nmos w=5u l=0.13u",
    "X1 a g b vss sg13_lv_pmos w=5u l=0.13u",
    "X1 a g b a sg13_lv_nmos w=5u l=0.13u",
])
def test_fingers_that_differ_stay_apart(second):
    print(f"a 5 um finger beside {second!r}")
    text = HEAD + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n" + second + "\n" + TAIL
    merged, count = fingers.merge(text)
    assert count == 2
    assert [params(device)["w"] for device in devices(merged)] == ["5u", "5u"]


def test_other_devices_pass_unchanged():
    print("a MIM and a resistor between two fingers")
    text = (HEAD + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n"
            + "X1 a b cap_cmim w=10u l=10u\n"
            + "X2 a b vss rppd w=1u l=2u\n"
            + "X3 a g b vss sg13_lv_nmos w=3u l=0.13u ng=2\n" + TAIL)
    merged, count = fingers.merge(text)
    assert "X1 a b cap_cmim w=10u l=10u" in merged
    assert "X2 a b vss rppd w=1u l=2u" in merged
    (device,) = devices(merged)
    assert params(device)["w"] == "8u" and params(device)["ng"] == "3"


@pytest.mark.parametrize("step,text", [
    ("merge", HEAD + "X0 a g b vss sg13_lv_nmos l=0.13u\n" + TAIL),
    ("merge", HEAD + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u as\n" + TAIL),
    ("merge", HEAD + "X0 a g b vss sg13_lv_nmos w=5x l=0.13u\n" + TAIL),
    ("merge", HEAD + "X0 a g b vss sg13_lv_nmos w=5u\n+ l=0.13u\n" + TAIL),
    ("merge", "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n"),
    ("inert", HEAD + "X0 a sg13_lv_nmos w=5u\n" + TAIL),
    ("inert", "X0 vss vss vss vss sg13_lv_nmos w=5u l=0.13u\n"),
])
def test_garbled_netlists_fail(step, text):
    print(f"garbled netlist {text!r} through {step}")
    with pytest.raises(MeasureError):
        getattr(fingers, step)(text)


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    print("command on a netlist of three fingers")
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n" * 3 + TAIL)
    target = tmp_path / "out" / "cell.spice"
    assert fingers.main([str(source), str(target)]) == 0
    (device,) = devices(target.read_text())
    assert params(device)["ng"] == "3"
    assert "3 MOS fingers merged into 1 devices" in capsys.readouterr().out


def test_command_fails_on_a_missing_netlist(tmp_path):
    print("command on a netlist that is not there")
    assert fingers.main([str(tmp_path / "none.spice"),
                         str(tmp_path / "out.spice")]) == 1


def test_a_strap_sits_between_the_net_and_its_devices():
    print("0.5 ohm strap from b to the two devices gated by g")
    text = (HEAD + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n"
            + "X1 c g2 b vss sg13_lv_nmos w=5u l=0.13u\n" + TAIL)
    merged, _ = fingers.merge(text)
    strapped = fingers.series(merged, "g", "b", 0.5)
    lines = strapped.splitlines()
    assert "X0 a g b_g vss sg13_lv_nmos" in strapped
    assert "X1 c g2 b vss sg13_lv_nmos" in strapped
    assert lines[-2] == "Rstrap_g b_g b 0.5"
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("gate,net,ohm", [("g", "c", 0.5), ("h", "b", 0.5),
                                          ("g", "b", 0.0), ("g", "b", -1.0)])
def test_a_strap_that_fits_no_device_fails(gate, net, ohm):
    print(f"strap of {ohm} ohm from {net} to the devices gated by {gate}")
    text = HEAD + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n" + TAIL
    with pytest.raises(MeasureError):
        fingers.series(text, gate, net, ohm)


@pytest.mark.parametrize("word", ["g:b", "g:b:x", "::1", "g:b:1:2"])
def test_a_garbled_strap_option_fails(tmp_path, word):
    print(f"--series {word}")
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n" + TAIL)
    with pytest.raises(SystemExit):
        fingers.main([str(source), str(tmp_path / "out.spice"),
                      "--series", word])


def test_devices_on_one_net_are_left_out():
    print("a MOS dummy and a resistor strip on gnd, a dummy whose bulk is "
          "elsewhere, a MIM and an active finger")
    text = (HEAD + "X0 vss vss vss vss sg13_lv_nmos w=8u l=0.5u ng=2\n"
            + "X1 vss vss vss rppd l=2u w=1u b=0\n"
            + "X2 a a a vss sg13_lv_pmos w=8u l=0.5u\n"
            + "X3 a b cap_cmim w=10u l=10u\n"
            + "X4 a g b vss sg13_lv_nmos w=5u l=0.13u\n" + TAIL)
    kept, dropped = fingers.inert(text)
    assert dropped == 2
    assert "X0 " not in kept and "X1 " not in kept
    for name in ("X2 a a a vss", "X3 a b cap_cmim", "X4 a g b vss"):
        assert name in kept
    assert kept.splitlines()[:2] == HEAD.splitlines()
    assert kept.splitlines()[-1] == ".ends"


def test_command_reports_the_devices_left_out(tmp_path, capsys):
    print("command on a netlist with one finger and one grounded dummy")
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n"
                      + "X1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u\n" + TAIL)
    target = tmp_path / "cell_out.spice"
    assert fingers.main([str(source), str(target)]) == 0
    written = target.read_text()
    assert len(devices(written)) == 1
    assert "1 devices with every terminal on one net left out" in written.splitlines()[0]
    assert "1 devices on one net left out" in capsys.readouterr().out
