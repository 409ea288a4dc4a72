from c4m.flexcell import activecolumnscell as _acc

from zidra import template


class Part(template.ZiFrame, _acc.ActiveColumnsCell):
    """A group of zi_dicetspc_1's devices on the Zidra frame.

    Every net is external, and no net is joined inside the part except through
    shared diffusion and gate poly; the cell's own router joins them in Metal2
    and Metal3. Gate pads get a Metal1 pin column only so that flexcell gives
    them an x, and the router cuts those columns back to the pad.
    """

    def __init__(self, *, name, fab, nets: dict[str, str] | None = None):
        self._names = nets or {}
        self._nets = {}
        super().__init__(name=name, fab=fab)

    def net(self, key: str):
        if key not in self._nets:
            self._nets[key] = self.circuit.new_net(name=self._names.get(key, key), external=True)
        return self._nets[key]

    def nsd(self, key: str, name: str):
        if key == "vss":
            return self.vss_sd(name=name)
        return self.signal_nsd(name=name, net=self.net(key), with_contact=True)

    def psd(self, key: str, name: str):
        if key == "vdd":
            return self.vdd_sd(name=name)
        return self.signal_psd(name=name, net=self.net(key), with_contact=True)

    def column(self, name: str, *elements, connect: bool = False, left=()):
        return self.activecolumn(name=name, connect=connect, elements=elements, left=left)

    def pad(self, name: str, key: str, left=()):
        pad = self.polypad(name=name, net=self.net(key), left=left)
        return pad, self.m1pin(name=f"{name}_column", elements=pad).multim1column


class Latch(Part):
    """A latch node: one PMOS pull-up and one or two NMOS pull-down fingers, gates apart."""

    def __init__(self, *, name, fab, nets, fingers: int, size: str):
        self._fingers = fingers
        self._size = size
        super().__init__(name=name, fab=fab, nets=nets)

    def build_generator(self):
        nmos = [self.nmos(name=f"n{k}", net=self.net("ngate"), w_size=self._size) for k in range(self._fingers)]
        pmos = self.pmos(name="p0", net=self.net("pgate"), w_size="min")

        node_n, node_p = self.nsd("node", "node_n"), self.psd("node", "node_p")
        columns = [
            self.column("sd0", self.nsd("vss", "vss0"), self.psd("vdd", "vdd0")),
            self.column("t0", nmos[0], pmos),
            self.column("sd1", node_n, node_p),
        ]
        if self._fingers == 2:
            columns += [self.column("t1", nmos[1]), self.column("sd2", self.nsd("vss", "vss1"))]

        npad, ncolumn = self.pad("npad", "ngate")
        ppad, pcolumn = self.pad("ppad", "pgate")
        return self.constraints(
            activecolumns=columns,
            polyrows=(
                self.polyrow(name="nrow", elements=(npad, *nmos)).multipolyrow,
                self.polyrow(name="prow", elements=(ppad, pmos)).multipolyrow,
            ),
            m1rows=(),
            m1columns=(ncolumn, pcolumn, self.m1column(name="node", elements=(node_n, node_p)).multim1column),
        )


class Equaliser(Part):
    """Six NMOS fingers between a latch node and ne, gate CLK."""

    def build_generator(self):
        columns, gates = [], []
        for k in range(7):
            columns.append(self.column(f"sd{k}", self.nsd("ne" if k % 2 else "node", f"sd{k}")))
            if k < 6:
                gates.append(self.nmos(name=f"n{k}", net=self.net("clk"), w_size="max"))
                columns.append(self.column(f"t{k}", gates[-1]))

        pad, column = self.pad("clkpad", "clk")
        return self.constraints(
            activecolumns=columns,
            polyrows=(self.polyrow(name="clkrow", elements=(pad, *gates)).multipolyrow,),
            m1rows=(),
            m1columns=(column,),
        )


class Stage3(Part):
    """M7 (six PMOS fingers, gate y) pulls nb up; M8 (gate CLK) over M9 (gate y) pull it down in two stacks."""

    def build_generator(self):
        y, clk = self.net("y"), self.net("clk")
        n_a, p_a = self.nmos(name="nA", net=clk, w_size="max"), self.pmos(name="pA", net=y, w_size="max")
        n_b, k_b, p_b = (self.nmos(name="nB", net=y, w_size="max"), self.polyknot(name="kB", net=y),
                         self.pmos(name="pB", net=y, w_size="max"))
        n_c, k_c, p_c = (self.nmos(name="nC", net=y, w_size="max"), self.polyknot(name="kC", net=y),
                         self.pmos(name="pC", net=y, w_size="max"))
        n_d, p_d = self.nmos(name="nD", net=clk, w_size="max"), self.pmos(name="pD", net=y, w_size="max")
        p_e = self.pmos(name="pE", net=y, w_size="max")
        p_f = self.pmos(name="pF", net=y, w_size="max")

        t_d = self.column("tD", n_d, p_d)
        t_f = self.column("tF", p_f)
        clkpad0, clkcolumn0 = self.pad("clkpad0", "clk")
        clkpad1, clkcolumn1 = self.pad("clkpad1", "clk", left=t_d)
        ypad, ycolumn = self.pad("ypad", "y", left=t_f)
        columns = (
            self.column("sdA", self.nsd("nb", "nA_sd"), self.psd("vdd", "vdd0")),
            self.column("tA", n_a, p_a),
            self.column("sdB", self.nsd("s3", "s3_sd0"), self.psd("nb", "pB_sd")),
            self.column("tB", n_b, k_b, p_b, connect=True),
            self.column("sdC", self.nsd("vss", "vss0"), self.psd("vdd", "vdd1")),
            self.column("tC", n_c, k_c, p_c, connect=True),
            self.column("sdD", self.nsd("s3", "s3_sd1"), self.psd("nb", "pD_sd")),
            t_d,
            self.column("sdE", self.nsd("nb", "nE_sd"), self.psd("vdd", "vdd2")),
            self.column("tE", p_e),
            self.column("sdF", self.psd("nb", "pF_sd")),
            t_f,
            self.column("sdG", self.psd("vdd", "vdd3")),
        )
        return self.constraints(
            activecolumns=columns,
            polyrows=(
                self.multipolyrow(name="clkrows", rows=(
                    self.polyrow(name="clkrow0", elements=(clkpad0, n_a)),
                    self.polyrow(name="clkrow1", elements=(n_d, clkpad1)),
                )),
                self.polyrow(name="yrow", elements=(p_a, k_b, k_c, p_d, p_e, p_f, ypad)).multipolyrow,
            ),
            m1rows=(),
            m1columns=(clkcolumn0, clkcolumn1, ycolumn),
        )


class Stage1(Part):
    """M1 (gate D) and M2 (gate CLK) in series pull x up; M3 (gate D) pulls it down."""

    def build_generator(self):
        d = self.net("d")
        n0, k0, p0 = (self.nmos(name="n0", net=d, w_size="min"), self.polyknot(name="k0", net=d),
                      self.pmos(name="p0", net=d, w_size="min"))
        p1 = self.pmos(name="p1", net=self.net("clk"), w_size="min")

        t1 = self.column("t1", p1)
        dpad, dcolumn = self.pad("dpad", "d")
        clkpad, clkcolumn = self.pad("clkpad", "clk", left=t1)
        columns = (
            self.column("sd0", self.nsd("vss", "vss0"), self.psd("vdd", "vdd0")),
            self.column("t0", n0, k0, p0, connect=True),
            self.column("sd1", self.nsd("x", "x_n"),
                        self.signal_psd(name="s1", net=self.circuit.new_net(name="s1", external=False),
                                        with_contact=False)),
            t1,
            self.column("sd2", self.psd("x", "x_p")),
        )
        return self.constraints(
            activecolumns=columns,
            polyrows=(
                self.polyrow(name="drow", elements=(dpad, k0)).multipolyrow,
                self.polyrow(name="clkrow", elements=(p1, clkpad)).multipolyrow,
            ),
            m1rows=(),
            m1columns=(dcolumn, clkcolumn),
        )


class Stage2(Part):
    """M4 (gate CLK) precharges y; M5 (gate x) over M6 (gate CLK) pull it down."""

    def build_generator(self):
        clk = self.net("clk")
        n0, k0, p0 = (self.nmos(name="n0", net=clk, w_size="min"), self.polyknot(name="k0", net=clk),
                      self.pmos(name="p0", net=clk, w_size="min"))
        n1 = self.nmos(name="n1", net=self.net("x"), w_size="min")

        t1 = self.column("t1", n1)
        clkpad, clkcolumn = self.pad("clkpad", "clk")
        xpad, xcolumn = self.pad("xpad", "x", left=t1)
        columns = (
            self.column("sd0", self.nsd("vss", "vss0"), self.psd("vdd", "vdd0")),
            self.column("t0", n0, k0, p0, connect=True),
            self.column("sd1",
                        self.signal_nsd(name="s2", net=self.circuit.new_net(name="s2", external=False),
                                        with_contact=False),
                        self.psd("y", "y_p")),
            t1,
            self.column("sd2", self.nsd("y", "y_n")),
        )
        return self.constraints(
            activecolumns=columns,
            polyrows=(self.multipolyrow(name="rows", rows=(
                self.polyrow(name="clkrow", elements=(clkpad, k0)),
                self.polyrow(name="xrow", elements=(n1, xpad)),
            )),),
            m1rows=(),
            m1columns=(clkcolumn, xcolumn),
        )


class CElement(Part):
    """M19/M21 (gate nb) and M20/M22 (gate nd): series stacks from both rails to Q."""

    def build_generator(self):
        nb, nd = self.net("nb"), self.net("nd")
        n0, k0, p0 = (self.nmos(name="n0", net=nb, w_size="max"), self.polyknot(name="k0", net=nb),
                      self.pmos(name="p0", net=nb, w_size="max"))
        n1, k1, p1 = (self.nmos(name="n1", net=nd, w_size="max"), self.polyknot(name="k1", net=nd),
                      self.pmos(name="p1", net=nd, w_size="max"))

        t0 = self.column("t0", n0, k0, p0, connect=True)
        nbpad, nbcolumn = self.pad("nbpad", "nb")
        ndpad, ndcolumn = self.pad("ndpad", "nd", left=(t0, nbpad))
        q_n, q_p = self.nsd("q", "q_n"), self.psd("q", "q_p")
        columns = (
            self.column("sd0", self.nsd("vss", "vss0"), self.psd("vdd", "vdd0")),
            t0,
            self.column("sd1",
                        self.signal_nsd(name="s5", net=self.circuit.new_net(name="s5", external=False),
                                        with_contact=False),
                        self.signal_psd(name="s4", net=self.circuit.new_net(name="s4", external=False),
                                        with_contact=False)),
            self.column("t1", n1, k1, p1, connect=True, left=nbpad),
            self.column("sd2", q_n, q_p, left=ndpad),
        )
        return self.constraints(
            activecolumns=columns,
            polyrows=(self.multipolyrow(name="rows", rows=(
                self.polyrow(name="nbrow", elements=(nbpad, k0)),
                self.polyrow(name="ndrow", elements=(ndpad, k1)),
            )),),
            m1rows=(),
            m1columns=(nbcolumn, ndcolumn, self.m1column(name="qcolumn", elements=(q_n, q_p)).multim1column),
        )


class ClockBuffer(Part):
    """M24/M23 (gate CLK) drive clkb; M26/M25 (gate clkb) drive clki for the TSPC stages."""

    def build_generator(self):
        clk, clkb = self.net("clk"), self.net("clkb")
        n0, k0, p0 = (self.nmos(name="n0", net=clk, w_size="min"), self.polyknot(name="k0", net=clk),
                      self.pmos(name="p0", net=clk, w_size="min"))
        n1, k1, p1 = (self.nmos(name="n1", net=clkb, w_size="max"), self.polyknot(name="k1", net=clkb),
                      self.pmos(name="p1", net=clkb, w_size="max"))

        clkb_n, clkb_p = self.nsd("clkb", "clkb_n"), self.psd("clkb", "clkb_p")
        clki_n, clki_p = self.nsd("clki", "clki_n"), self.psd("clki", "clki_p")
        sd0 = self.column("sd0", clkb_n, clkb_p)
        t0 = self.column("t0", n0, k0, p0, connect=True)
        clkpad, clkcolumn = self.pad("clkpad", "clk")
        clkbpad, clkbcolumn = self.pad("clkbpad", "clkb", left=(t0, clkpad))
        columns = (
            sd0,
            t0,
            self.column("sd1", self.nsd("vss", "vss0"), self.psd("vdd", "vdd0")),
            self.column("t1", n1, k1, p1, connect=True, left=clkpad),
            self.column("sd2", clki_n, clki_p, left=clkbpad),
        )
        return self.constraints(
            activecolumns=columns,
            polyrows=(self.multipolyrow(name="rows", rows=(
                self.polyrow(name="clkrow", elements=(clkpad, k0)),
                self.polyrow(name="clkbrow", elements=(clkbpad, k1)),
            )),),
            m1rows=(),
            m1columns=(
                self.m1column(name="clkb_out", elements=(clkb_n, clkb_p)).multim1column,
                clkcolumn, clkbcolumn,
                self.m1column(name="clki_out", elements=(clki_n, clki_p)).multim1column,
            ),
        )
