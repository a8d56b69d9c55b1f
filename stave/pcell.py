import math

import klayout.db as db

Declaration = db.PCellParameterDeclaration


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_text(value):
    return isinstance(value, str)


KINDS = {
    Declaration.TypeInt: (is_whole, "a whole number"),
    Declaration.TypeDouble: (is_number, "a number"),
    Declaration.TypeString: (is_text, "a string"),
}


def check_type(decl, value):
    """Raise ValueError, naming the parameter and the type it takes, for a value of another type."""
    if decl.type not in KINDS:
        return
    test, kind = KINDS[decl.type]
    if test(value):
        return
    if decl.unit:
        kind = f"{kind} in {decl.unit}"
    raise ValueError(f"{decl.name} is {value!r} ({type(value).__name__}); it must be {kind}")


class Checked(db.PCellDeclarationHelper):
    """A PCell whose parameters can be checked without drawing, so a bad value stops a batch build."""

    def geometry(self):
        raise NotImplementedError

    def check(self, params):
        """Raise ValueError, naming the parameter, for an unknown name, a wrong type or a value out of range."""
        names = [decl.name for decl in self.get_parameters()]
        unknown = sorted(set(params) - set(names))
        if unknown:
            raise ValueError(f"{', '.join(unknown)}: no such parameter of {type(self).__name__} (it has {', '.join(names)})")
        self.check_values([params.get(decl.name, decl.default) for decl in self.get_parameters()])

    def check_types(self, values):
        for decl, value in zip(self.get_parameters(), values):
            check_type(decl, value)

    def check_values(self, values):
        self.check_types(values)

        # ranges, from the geometry
        self._start()
        self._param_values = values
        try:
            self.geometry()
        finally:
            self._finish()

    def coerce_parameters_impl(self):
        # Raise rather than mend a bad value: the editor then shows the message on the PCell page and keeps
        # the last good values. layout.create_cell() catches this as it catches an error in produce_impl.
        self.check_values(list(self._param_values))

    def produce_impl(self):
        self.check_types(self._param_values)
        self.geometry()
        self.draw()
