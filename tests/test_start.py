"""The composed start of the whole receiver: group netlists and the node values taken from a result."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import start  # noqa: E402


def test_group_keeps_only_its_instances_and_holds_its_inputs():
    text = start.group_top(["xbias", "xsampler"], {"yp": 2.3, "yn": 2.25})
    lines = [line.split()[0] for line in text.split("\n") if line.startswith("x")]
    assert lines == ["xbias", "xsampler"]
    assert "vhold_yp yp gnd 2.300000000" in text
    assert "vhold_yn yn gnd 2.250000000" in text
    assert text.rstrip().endswith(".ends rx_top")


def test_group_patterns_match_every_copy():
    text = start.group_top(["xbias", "xc2c*"], {})
    names = [line.split()[0] for line in text.split("\n") if line.startswith("x")]
    assert names.count("xbias") == 1
    assert sorted(n for n in names if n.startswith("xc2c")) == sorted([f"xc2c{k}" for k in range(8)] + ["xc2cck"])


def test_every_group_output_is_loaded_when_its_driver_is_left_out():
    text = start.group_top(["xbias"], {})
    for net in ["q0", "q39", "clk250", "cs"]:
        assert f"rfloat_{net} {net} gnd 1meg" in text


def test_node_values_leave_out_device_internal_nodes():
    data = {"time": np.array([0.0, 1e-12]), "v(xdut.yp)": np.array([2.3, 2.31]),
            "xdut.xbias.pg": np.array([1.4, 1.5]), "q.xdut.xvco.xq1.qnpn13g2#collci": np.array([2.0, 2.0]),
            "n.xdut.xbias.xmn0.nsg13_hv_nmos#di": np.array([0.1, 0.1]), "v(clk250)": np.array([1.2, 1.2]),
            "i(vvcc)": np.array([-0.04, -0.04])}
    found = start.node_voltages(data)
    assert found == {"xdut.yp": 2.3, "xdut.xbias.pg": 1.4, "clk250": 1.2}


def test_a_net_is_found_inside_rx_top_or_as_its_port():
    result = {"xdut.yp": 2.3, "clk250": 1.2}
    assert start.value(result, "yp") == 2.3
    assert start.value(result, "clk250") == 1.2
    assert start.value(result, "s0p") is None


def test_a_net_missing_from_an_earlier_group_fails(tmp_path):
    class Lane:
        folder = tmp_path

        def sim(self, name, body, vectors, top=None):
            return {"time": np.array([0.0]), "v(xdut.ya)": np.array([2.3])}

    groups = start.GROUPS
    try:
        start.GROUPS = [("front", start.CLOCK, {}), ("second", ["xsampler"], {"front": ["yp"]})]
        with pytest.raises(start.SimulationError, match="net yp missing from group front"):
            start.compose(Lane(), "")
    finally:
        start.GROUPS = groups


def test_later_groups_hold_the_clock_paths_outputs_and_bias_lines():
    assert start.shared_nets(["xsampler"], start.CLOCK) == ["ckn", "ckp", "ib_smp"]
    assert start.shared_nets(["xmix*", "xbb*"], start.CLOCK) == ["ib_bbi", "ib_bbq", "ib_mixi", "ib_mixq",
                                                                 "loin", "loip", "loqn", "loqp"]
    held = start.held_nets("sampler", ["xsampler"], {"front": ["yp", "yn"]})
    assert held == {"front": ["yp", "yn", "ckn", "ckp", "ib_smp"]}
    # the clock group itself holds nothing, and neither does a group that keeps the clock path
    assert start.held_nets("front", start.CLOCK + ["xctle"], {}) == {}
    assert start.held_nets("other", start.CLOCK + ["xsampler"], {}) == {}
    # supplies and rx_top's ports are the bench's, never held
    assert "vcc" not in start.shared_nets(["xctle"], start.CLOCK)
    assert "b0" not in start.shared_nets(["xlsh_b0"], ["xctle"])


def test_every_group_gets_the_nets_it_needs_from_earlier_groups():
    made = []
    for name, keep, sources in start.GROUPS:
        for group, nets in start.held_nets(name, keep, sources).items():
            assert group in made, f"{name} holds nets of {group}, which comes later"
        made.append(name)


def test_composition_keeps_the_first_groups_value(tmp_path):
    nets = ["yp", "yn", "ckp", "ckn", "loip", "loin", "loqp", "loqn", "clk250", "c4p", "c4n"]
    nets += [f"s{k}{side}" for k in range(2) for side in "pn"] + [f"m{k}{side}" for k in range(8) for side in "pn"]
    nets += [f"ib_{line}" for line in ("smp", "div", "dmx", "c2c", "mixi", "mixq", "bbi", "bbq", "vref")]

    class Lane:
        folder = tmp_path

        def sim(self, name, body, vectors, top=None):
            level = 1.0 if name == "start_front" else 2.0
            data = {"time": np.array([0.0]), **{f"v(xdut.{net})": np.array([level]) for net in nets}}
            if name == "start_sampler":
                data["v(xdut.xsampler.mrp)"] = np.array([2.5])
            return data

    state = start.compose(Lane(), "")
    assert state["xdut.yp"] == 1.0 and state["xdut.m0p"] == 1.0
    assert state["xdut.xsampler.mrp"] == 2.5
    # the sampler group held CK at the clock group's value
    held = (tmp_path / "rx_top_sampler.sp").read_text()
    assert "vhold_ckp ckp gnd 1.000000000" in held and "vhold_yp yp gnd 1.000000000" in held
    assert "\nxvco" not in held and "\nxsampler" in held


def test_only_the_nodes_of_the_kept_instances_are_tied():
    state = {"xdut.ckp": 2.3, "xdut.xvco.a1": 2.0, "xdut.xdemux15.na": 0.4, "xdut.dd0": 1.2, "xdut.q0": 0.0,
             "xdut.m0p": 2.35}
    kept = start.within(state, ["xvco", "xpick", "xc2c*"])
    # ckp on xpick, dd0 on xc2c0, m0p on xc2c0; demux15's nodes and its outputs are gone
    assert kept == {"xdut.ckp": 2.3, "xdut.xvco.a1": 2.0, "xdut.dd0": 1.2, "xdut.m0p": 2.35}


def test_every_node_is_tied_to_its_value_until_the_ties_open():
    text = start.ties({"xdut.yp": 2.3, "xdut.xbias.pg": 1.4})
    lines = text.split("\n")
    assert "vtie0 tie0 0 2.3" in lines and "stie0 xdut.yp tie0 tie_ctl 0 tie" in lines
    assert "vtie1 tie1 0 1.4" in lines and "stie1 xdut.xbias.pg tie1 tie_ctl 0 tie" in lines
    assert ".model tie sw vt=0.5 vh=0 ron=1 roff=1e+12" in lines
    assert "vtie_ctl tie_ctl 0 pwl(0 1 1p 1 2p 0)" in lines
    assert lines[-1] == start.WHOLE_OPTIONS
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)
