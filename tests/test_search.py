from crivet.search import boundary


def test_boundary_finds_a_rising_threshold():
    assert abs(boundary(lambda x: x <= 3.3, 0.0, 8.0, 12) - 3.3) < 8.0 / 2 ** 12


def test_boundary_finds_a_falling_threshold():
    found = boundary(lambda x: x >= 3.3, 8.0, 0.0, 12)
    assert found >= 3.3 and found - 3.3 < 8.0 / 2 ** 12


def test_boundary_keeps_good_when_nothing_between_holds():
    assert boundary(lambda x: x == 0.0, 0.0, 1.0, 5) == 0.0


def test_boundary_takes_the_given_number_of_steps():
    seen = []
    boundary(lambda x: seen.append(x) or True, 0.0, 1.0, 7)
    assert len(seen) == 7
