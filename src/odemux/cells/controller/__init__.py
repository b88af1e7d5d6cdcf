"""The controller: a one-hot ring counter of the kit's standard cells that walks the channels in slot order."""
