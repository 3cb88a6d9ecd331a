"""Checks of the built layout that the kit's decks do not make."""
