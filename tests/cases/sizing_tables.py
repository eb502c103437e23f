"""Garbled sizing tables

Each function takes the text of the committed sizing table and returns it with one fault.
The tables are written by the tests that use them and are not committed.
"""

import re


def without_key(text, section, key):
    """The table with one key of one section left out."""
    pattern = re.compile(rf"(^\[{re.escape(section)}\]\n(?:(?!\[).*\n)*?){re.escape(key)} = .*\n", re.M)
    garbled, count = pattern.subn(r"\1", text, count=1)
    assert count == 1, f"{section}.{key} not found in the sizing table"
    return garbled


def cut_before(text, section):
    """The table cut at the line end before a section, as a write stopped there would leave it."""
    header = f"\n[{section}]\n"
    assert header in text, f"[{section}] not found in the sizing table"
    return text[:text.index(header) + 1]


def cut_inside(text, section, key):
    """The table cut inside the value of a key, which leaves text that is not TOML."""
    match = re.search(rf"^\[{re.escape(section)}\]\n(?:(?!\[).*\n)*?{re.escape(key)} = \[", text, re.M)
    assert match, f"{section}.{key} is not a list in the sizing table"
    return text[:match.end() + 2]


def cut_in_the_last_number(text):
    """The table cut one digit into the end of its last line, which still parses."""
    assert re.search(r"[0-9][0-9]\n\Z", text), "the sizing table does not end in a number"
    return text[:-2]
