# Layout script tests

import gdstk
import pytest

import integrator1


MATCHED = [
    ("triode", integrator1.TRIODE_PATTERN + integrator1.TRIODE_PATTERN[::-1]),
    ("pairs", integrator1.PAIR_PATTERN + integrator1.PAIR_PATTERN[::-1]),
    ("trim", integrator1.TRIM_PATTERN),
    ("sinks", integrator1.SINK_PATTERN),
    ("followers", integrator1.FOLLOWER_PATTERN),
    ("sources", integrator1.SOURCE_PATTERN),
    ("error pair", integrator1.ERROR_PATTERN),
    ("mirror", integrator1.MIRROR_PATTERN),
]


@pytest.mark.parametrize("name, pattern", MATCHED, ids=[m[0] for m in MATCHED])
def test_common_centroid(name, pattern):
    # every device of a group has its centroid at the group's middle
    middle = (len(pattern) - 1) / 2
    for device in set(pattern):
        places = [i for i, entry in enumerate(pattern) if entry == device]
        assert len(places) >= 2, f"{name}: {device} has one finger"
        assert sum(places) / len(places) == pytest.approx(middle), f"{name}: {device} off centre"
    print(f"layout test: {name} pattern has {len(set(pattern))} devices on a common centroid")


def test_triode_devices_follow_their_pairs():
    # each triode finger sits under the pair finger it degenerates
    for triode, pair in zip(integrator1.TRIODE_PATTERN, integrator1.PAIR_PATTERN):
        assert integrator1.TRIODE[triode][3] == integrator1.PAIRS[pair][1]


def test_ports_labelled(tmp_path):
    # every port is labelled once on metal in the top cell
    gds = tmp_path / "integrator1.gds"
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lay = integrator1.draw(lib)
    lib.write_gds(str(gds))
    top = gdstk.read_gds(str(gds)).top_level()
    assert [cell.name for cell in top] == ["integrator1"]
    texts = [label.text for label in top[0].labels]
    assert sorted(texts) == sorted(integrator1.PORTS)
    assert all(label.layer in (68, 69, 70, 71) for label in top[0].labels)
    print(f"layout test: {len(texts)} ports labelled, cell right edge at {lay.right:.1f} um")
