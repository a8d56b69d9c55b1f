import klayout.db as db


class Checked(db.PCellDeclarationHelper):
    """A PCell whose parameters can be checked without drawing, so a bad value stops a batch build."""

    def geometry(self):
        raise NotImplementedError

    def check(self, params):
        """Raise ValueError, naming the parameter, for a value out of range."""
        names = [decl.name for decl in self.get_parameters()]
        unknown = sorted(set(params) - set(names))
        if unknown:
            raise ValueError(f"{', '.join(unknown)}: no such parameter of {type(self).__name__} (it has {', '.join(names)})")
        values = [params.get(decl.name, decl.default) for decl in self.get_parameters()]
        self._start()
        self._param_values = values
        try:
            self.geometry()
        finally:
            self._finish()

    def produce_impl(self):
        self.geometry()
        self.draw()
