# ---------------------------------------------------------------------------
# roots.py : kit paths written under $PDK_ROOT and $FLOW_HOME
# ---------------------------------------------------------------------------
import os
import shlex

ROOTS = ("PDK_ROOT", "FLOW_HOME")


def rooted(path):
    """`path` as $PDK_ROOT/... or $FLOW_HOME/... when it lies under that root, else as given.

    The test is on the text of both after normalising, without resolving links or the working
    folder. Where one root holds the other, the deeper root names the path.
    """
    text = os.fspath(path)
    normal = os.path.normpath(text)
    found = None
    for variable in ROOTS:
        value = os.environ.get(variable)
        if not value:
            continue
        root = os.path.normpath(value)
        if normal == root:
            rest = ""
        elif normal.startswith(root.rstrip(os.sep) + os.sep):
            rest = normal[len(root.rstrip(os.sep)) + 1:]
        else:
            continue
        if found is None or len(root) > found[0]:
            found = (len(root), variable, rest)

    if found is None:
        return text
    _, variable, rest = found
    return f"${variable}/{rest}" if rest else f"${variable}"


def rooted_command(words):
    """Shell line of `words`, with each path under a root left for the shell to expand."""
    return " ".join(_rooted_word(word) for word in words)


def _rooted_word(word):
    # an option may carry its path after '=' (--kit-lib=PATH)
    head, value = "", word
    if word.startswith("-") and "=" in word:
        head, value = word.split("=", 1)
        head += "="

    written = rooted(value)
    if written == value:
        return shlex.quote(word)
    variable, _, rest = written.partition("/")
    return (shlex.quote(head) if head else "") + variable + (f"/{shlex.quote(rest)}" if rest else "")
