class NotesError(Exception):
    pass


def replace_section(text, new, start, end):
    """text with the one section between its start and end markers, markers included, replaced by new."""
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise NotesError(f"the design notes do not hold exactly one section between {start} and {end}")
    return text[:text.index(start)] + new + text[text.index(end) + len(end):]
