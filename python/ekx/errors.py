"""The one exception the extractor raises for a bad input or a figure it cannot give."""


class EkxError(Exception):
    """A raw file, a node or a record from which no figure can be taken.

    The message says what is wrong and where; the CLI prints it and exits non-zero, and no
    figure is printed.
    """
