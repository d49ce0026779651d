"""alkali-lattice: SKY130 layout primitives and a net-driven router writing Magic Tcl."""

__version__ = "0.1.0"
