# Generated blocks of the documents

import re


def insert(text, start, end, block, name):
    """The document with the text between the start and end markers replaced by the block."""
    pattern = re.compile(re.escape(start) + r"\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"the document must hold exactly one {name} block between its markers")
    return pattern.sub(lambda _: f"{start}\n{block.rstrip()}\n{end}", text)
