import pytest

from edram import retention, sa_offset


def log_of(trips, references):
    lines = [f"trip{index} = {trip}" for index, trip in enumerate(trips)]
    lines += [f"ref{index} = {reference}" for index, reference in enumerate(references)]
    return "\n".join(lines) + "\n"


def test_offsets_against_their_own_reference():
    print("checking offsets taken against each amplifier's reference")
    log = log_of([1.372, 1.364, 1.380], [1.370, 1.370, 1.372])
    offsets = sa_offset.offsets_from_log(log, 3)
    assert offsets == pytest.approx([0.002, -0.006, 0.008], abs=1e-9)


def test_summary_of_known_offsets():
    print("checking sigma, mean and largest magnitude of known offsets")
    sigma, mean, largest = sa_offset.summary([-0.010, 0.0, 0.010, 0.004])
    assert sigma == pytest.approx(8.4063, abs=1e-3)
    assert mean == pytest.approx(1.0, abs=1e-9)
    assert largest == pytest.approx(10.0, abs=1e-9)


def test_largest_magnitude_in_both_orders():
    print("checking that the largest offset is found whichever sign and order")
    for offsets in ([-0.012, 0.003], [0.003, -0.012], [0.012, -0.003], [-0.003, 0.012]):
        assert sa_offset.summary(offsets)[2] == pytest.approx(12.0, abs=1e-9)


def test_missing_amplifier_fails():
    print("checking that a missing decision point fails")
    with pytest.raises(retention.RetentionError):
        sa_offset.offsets_from_log(log_of([1.37], [1.37, 1.37]), 2)


def test_garbled_value_fails():
    print("checking that a garbled value fails")
    with pytest.raises(retention.RetentionError):
        sa_offset.offsets_from_log("trip0 = 1.3x\nref0 = 1.37\ntrip1 = 1.37\nref1 = 1.37\n", 2)


def test_edge_of_search_fails():
    print("checking that a decision point at the edge of the search fails")
    span = retention.OFFSET_SEARCH_SPAN
    with pytest.raises(retention.RetentionError):
        sa_offset.offsets_from_log(log_of([1.37 + span, 1.37], [1.37, 1.37]), 2)


def test_single_amplifier_fails():
    print("checking that one amplifier gives no sigma")
    with pytest.raises(retention.RetentionError):
        sa_offset.offsets_from_log(log_of([1.37], [1.37]), 1)


def test_charge_of_a_read():
    print("checking the charge figure of a read that flipped Q")
    assert sa_offset.charge_from_log("charge_pc = 0.0812\nq_end = 1.549\n", 1.55) == pytest.approx(0.0812)


def test_charge_without_a_flip_fails():
    print("checking that a read that left Q low fails")
    with pytest.raises(retention.RetentionError):
        sa_offset.charge_from_log("charge_pc = 0.05\nq_end = 0.01\n", 1.55)


def test_charge_missing_or_negative_fails():
    print("checking that a missing or negative charge fails")
    with pytest.raises(retention.RetentionError):
        sa_offset.charge_from_log("q_end = 1.55\n", 1.55)
    with pytest.raises(retention.RetentionError):
        sa_offset.charge_from_log("charge_pc = -0.02\nq_end = 1.55\n", 1.55)


def test_charge_deck_uses_its_own_supply():
    print("checking that the amplifier in the charge deck has its own supply")
    env = {"header": "h.spice", "netlist": "n.spice"}
    deck = sa_offset.charge_deck(env, 1.55)
    assert "xsa supply vss pcb sae bl vref_sa q done sense_amp" in deck
    assert "integ i(vsupply)" in deck
