class CharError(Exception):
    """A characterisation step that cannot give a trustworthy figure."""
