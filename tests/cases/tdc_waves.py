"""A synthetic tdc run with a known step and offsets, in the waveform form that tdc_lib.analyse reads.

Every edge is a 20 ps ramp. ckv/2 leaves the toggle 100 ps after a CKV_T rising edge when it rises at
dq and 120 ps when it falls, then two 20 ps buffers; the fast line takes DF a stage, the slow line DS;
every sampler decides at A after FREF reaches it. So step = DS - DF; a transition that rises in q
comes from a falling dq (offset = 40 + A - 160 ps), one that falls from a rising dq (40 + A - 140).
"""

import numpy as np

VDD = 1.2
DS, DF, A, A_SA = 60e-12, 48e-12, 12e-12, 5e-12
RAMP = 20e-12
STEP = DS - DF
OFFSET = 40e-12 + A - 160e-12
OFFSET_FALL = 40e-12 + A - 140e-12


def _wave(t, edges, start):
    """A 0/VDD level that starts at `start` and flips at each edge time (sorted), with RAMP ramps."""
    v = np.full_like(t, start * VDD)
    level = start
    for e in edges:
        new = 1 - level
        seg = (t > e - RAMP / 2) & (t < e + RAMP / 2)
        v[seg] = VDD * (level + (new - level) * (t[seg] - (e - RAMP / 2)) / RAMP)
        v[t >= e + RAMP / 2] = new * VDD
        level = new
    return v


def waves(lib, ds=DS, df=DF, conversions=None):
    """The dict of arrays for lib.analyse, from lib's constants (N, CONVERSIONS, T0, T_FREF, ...);
    `conversions` FREF edges (lib.CONVERSIONS if not given)."""
    conversions = conversions or lib.CONVERSIONS
    t = np.arange(0.0, lib.t_stop(conversions), 1e-12)
    w = {"time": t}
    tc = 1 / lib.F_CKV
    ck = np.arange(0.1e-9, lib.t_stop(conversions), tc)
    w["v(ckv_t)"] = _wave(t, np.sort(np.concatenate([ck, ck + tc / 2])), 0)
    dq_up = ck[0::2] + 100e-12            # dq rises after even CKV_T edges, falls after odd ones
    dq_dn = ck[1::2] + 120e-12
    dq = np.sort(np.concatenate([dq_up, dq_dn]))
    w["v(xtdc.xfront.dq)"] = _wave(t, dq, 0)
    w["v(xtdc.xfront.te)"] = _wave(t, dq + 20e-12, 1)
    c0 = dq + 40e-12
    tF = lib.T0 + np.arange(conversions) * lib.T_FREF + 50e-12
    fref = np.sort(np.concatenate([tF, tF + lib.T_FREF / 2]))
    w["v(fref)"] = _wave(t, fref, 0)
    for i in range(lib.N):
        w[f"v(xtdc.c_{i})"] = _wave(t, c0 + i * df, i % 2)
        w[f"v(xtdc.f_{i})"] = _wave(t, fref + 40e-12 + i * ds, i % 2)
    w["v(xtdc.xfront.cks)"] = _wave(t, fref + 30e-12, 0)
    w["v(xtdc.xfront.ckb)"] = _wave(t, fref + 150e-12, 0)
    # q: the data's level at the decision, read from the waveform (not not-CI at even stages, CI at odd)
    for i in range(lib.N):
        c = w[f"v(xtdc.c_{i})"]
        dec = tF + 40e-12 + i * ds + A
        lv = np.interp(dec, t, c) > VDD / 2
        bits = (~lv) if i % 2 == 0 else lv
        q = np.zeros_like(t)
        for k, b in enumerate(bits):
            q[t >= dec[k] + 80e-12] = b * VDD
        w[f"v(q_{i})"] = q
    # the state: one Gray step 90 ps after each FREF edge; sa before it, sb after
    for bit, name in ((0, "g_1"), (1, "g_0")):
        lv = [lib.GRAY[k % 4][bit] for k in range(conversions + 1)]
        flips = [tF[k] + 90e-12 for k in range(conversions) if lv[k + 1] != lv[k]]
        w[f"v({name})"] = _wave(t, np.array(flips), lv[0])
        for s, shift in (("sa", 0), ("sb", 1)):
            out = np.full_like(t, lv[0] * VDD)
            for k in range(conversions):
                out[t >= tF[k] + 200e-12] = lv[k + shift] * VDD
            w[f"v({s}_{1 - bit})"] = out
    return w
