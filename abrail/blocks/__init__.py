"""One module a block: frozen parameters and the views written from them."""
