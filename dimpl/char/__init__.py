from dimpl.char.command import main

__all__ = ["main"]
