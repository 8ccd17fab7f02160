import pytest

from sawkit import tech


def test_rules_come_from_the_decks():
    assert tech.rule("poly.13") == 0.5
    assert tech.rule("diff/tap.15b") == 0.37
    assert tech.rule("licon.3") == 0.17
    assert tech.enclosures()["hvntm.3"] == 0.185


def test_klayout_parser_reads_a_message():
    text = 'x.output("m1.1", "m1.1 : min. m1 width : 0.14um")\n'
    assert tech.parse_klayout_rules(text) == {"m1.1": 0.14}


def test_magic_parser_joins_continued_lines():
    text = 'drc\n spacing a b 370 touching_ok \\\n\t"words < %d (diff/tap.15b)"\nend\n'
    assert tech.parse_magic_rules(text) == {"diff/tap.15b": [(0.37, "spacing a b")]}


def test_garbled_magic_tech_fails():
    with pytest.raises(ValueError, match="no drc section"):
        tech.parse_magic_rules("tech\n garbage\n")


def test_missing_rule_fails():
    with pytest.raises(KeyError):
        tech.klayout_rule("nosuch.1")
