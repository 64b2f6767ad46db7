"""Each block's own module: what is truly its own (points, derived figures, datasheet pieces)."""
