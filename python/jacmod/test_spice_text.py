from jacmod.spice_text import joined_lines


def test_continuations_join_across_comments():
    text = "* title\n.subckt a P Q\n* note\n+ R S\n\nX1 P Q inv\n+ m=1\n.ends\n"
    assert joined_lines(text) == [".subckt a P Q  R S", "X1 P Q inv  m=1", ".ends"]


def test_leading_continuation_is_kept_as_a_line():
    assert joined_lines("+ orphan\nR1 a b 1k") == ["+ orphan", "R1 a b 1k"]
