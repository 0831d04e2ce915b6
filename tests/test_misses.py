import pytest

from conftest import listed_misses

COLLECTED = {"tests/test_a.py::test_one[x]", "tests/test_a.py::test_two"}


def test_listed_miss_is_found():
    text = '[[miss]]\ntest = "tests/test_a.py::test_one[x]"\nfigure = "1.08"\nreason = "why"\n'
    assert listed_misses(text, COLLECTED)["tests/test_a.py::test_one[x]"]["figure"] == "1.08"


def test_miss_without_reason_fails():
    text = '[[miss]]\ntest = "tests/test_a.py::test_two"\nfigure = "1.08"\n'
    with pytest.raises(pytest.UsageError, match="needs test, figure and reason"):
        listed_misses(text, COLLECTED)


def test_miss_naming_no_test_fails():
    text = '[[miss]]\ntest = "tests/test_a.py::test_three"\nfigure = "1.08"\nreason = "why"\n'
    with pytest.raises(pytest.UsageError, match="no such test tests/test_a.py::test_three"):
        listed_misses(text, COLLECTED)


def test_garbled_list_fails():
    with pytest.raises(pytest.UsageError, match="not valid TOML"):
        listed_misses("[[miss]\ntest = 1\n", COLLECTED)


def test_miss_in_a_file_not_collected_is_left_alone():
    text = '[[miss]]\ntest = "tests/test_b.py::test_one"\nfigure = "1.08"\nreason = "why"\n'
    assert "tests/test_b.py::test_one" in listed_misses(text, COLLECTED)
