"""Deliberate test bugs: the one text substitution every planted fault here is made of."""
import re


def substitute(text: str, pattern: str, repl, what: str) -> str:
    """`text` with the one line matching `pattern` (multiline regex) rewritten by `repl`; a pattern
    that matches no line or more than one fails, so a fault never lands silently elsewhere or nowhere."""
    hits = re.findall(pattern, text, flags=re.M)
    if len(hits) != 1:
        raise AssertionError(f"planted fault '{what}': {len(hits)} lines match {pattern!r}, want exactly 1")
    return re.sub(pattern, repl, text, count=1, flags=re.M)
