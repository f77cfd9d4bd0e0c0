"""The receiver's parts, which potlock.model puts together."""
