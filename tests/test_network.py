import numpy as np
import pytest

from basefetnet import features, network

STEP = 1e-6
SCALING = features.Scaling.from_ranges((-2.3, 2.3), (0.0, 2.3), (-2.3, 0.5), [0.15, 8.0], [0.42, 7.0])


def small_network(seed=1, hidden=(7, 6)):
    net = network.Network((5,) + hidden + (1,), features.GROUPS, -12.0, 3.0)
    return net, net.initial(seed)


def model(polarity=1, seed=1, lengths=(0.15, 0.3), widths=(0.42, 0.65, 1.0)):
    net, theta = small_network(seed)
    return network.Model(net, theta, SCALING, polarity, "sky130_fd_pr__nfet_01v8", "tt", seed=seed,
                         deck_hash="abc", command="basefetnet fit nfet_01v8", figures={"loss": 1.5},
                         lengths=lengths, widths=widths)


def random_bias(count, seed=0):
    rng = np.random.default_rng(seed)
    return rng.uniform(-2.3, 2.3, (4, count))


# FEATURES
def test_box_corners_scale_onto_unit_range():
    vgs, vds, vbs = np.meshgrid([-2.3, 2.3], [0.0, 2.3], [-2.3, 0.5], indexing="ij")
    x, _, _ = features.features(vds, vgs, 0.0, vbs, 0.42, 8.0, 1, SCALING)
    assert np.allclose(x.min(axis=0), [-1, -1, -1, 1, -1])
    assert np.allclose(x.max(axis=0), [1, 1, 1, 1, -1])
    assert SCALING.corner == pytest.approx(0.575)


def test_single_length_and_width_keep_a_finite_scale():
    scaling = features.Scaling.from_ranges((-2.3, 2.3), (0.0, 2.3), (-2.3, 0.5), [0.15], [1.0])
    x, _, _ = features.features(1.0, 1.0, 0.0, 0.0, 1.0, 0.15, 1, scaling)
    assert np.all(np.isfinite(x)) and x[0, 3] == 0.0 and x[0, 4] == 0.0


def test_feature_jacobian_matches_central_differences():
    v = random_bias(12)
    for polarity in (1, -1):
        _, _, _, jac = features.features(*v, 0.65, 0.15, polarity, SCALING, jacobian=True)
        for k in range(4):
            step = np.zeros((4, 1))
            step[k] = STEP
            high = features.features(*(v + step), 0.65, 0.15, polarity, SCALING)[0]
            low = features.features(*(v - step), 0.65, 0.15, polarity, SCALING)[0]
            assert np.allclose((high - low) / (2 * STEP), jac[:, :, k], atol=1e-7)


def test_nonpositive_geometry_fails():
    with pytest.raises(features.FeatureError, match="positive"):
        features.features(1.0, 1.0, 0.0, 0.0, 0.0, 0.15, 1, SCALING)


def test_vds_corner_is_the_first_quartile():
    assert features.vds_corner([0.0, 0.5, 2.3]) == pytest.approx(0.575)
    with pytest.raises(features.FeatureError):
        features.vds_corner([1.0, 1.0])


# NETWORK
def test_weight_gradient_matches_central_differences():
    net, theta = small_network()
    rng = np.random.default_rng(2)
    x = rng.uniform(-1, 1, (15, 5))
    upstream = rng.normal(size=15)
    y, cache = net.forward(theta, x)
    gradient = net.backward(cache, upstream)
    numeric = np.empty(net.size)
    for k in range(net.size):
        step = np.zeros(net.size)
        step[k] = STEP
        numeric[k] = (upstream @ net.forward(theta + step, x)[0] - upstream @ net.forward(theta - step, x)[0]) / (2 * STEP)
    assert np.allclose(gradient, numeric, rtol=1e-6, atol=1e-7 * np.abs(numeric).max())


def test_input_jacobian_matches_central_differences():
    net, theta = small_network()
    x = np.random.default_rng(3).uniform(-1, 1, (15, 5))
    jac = net.input_jacobian(net.forward(theta, x)[1])
    for k in range(5):
        step = np.zeros(5)
        step[k] = STEP
        numeric = (net.forward(theta, x + step)[0] - net.forward(theta, x - step)[0]) / (2 * STEP)
        assert np.allclose(jac[:, k], numeric, rtol=1e-6, atol=1e-8)


def test_float32_pass_agrees_with_float64():
    net, theta = small_network()
    x = np.random.default_rng(4).uniform(-1, 1, (50, 5))
    upstream = np.linspace(-1, 1, 50)
    y, cache = net.forward(theta, x)
    y32, cache32 = net.forward(theta, x.astype(np.float32))
    assert np.allclose(y32, y, atol=1e-5)
    assert np.allclose(net.backward(cache32, upstream), net.backward(cache, upstream), rtol=1e-4, atol=1e-5)


def test_bad_widths_and_parameter_counts_fail():
    with pytest.raises(network.ModelError, match="one output"):
        network.Network((5, 4, 2), features.GROUPS)
    with pytest.raises(network.ModelError, match="groups"):
        network.Network((4, 4, 1), features.GROUPS)
    net, theta = small_network()
    with pytest.raises(network.ModelError, match="parameters"):
        net.forward(theta[:-1], np.zeros((1, 5)))


# MODEL
@pytest.mark.parametrize("polarity", [1, -1])
def test_current_jacobian_matches_central_differences(polarity):
    device = model(polarity)
    v = random_bias(20)
    ids, jac = device.current(*v, 0.65, 0.15)
    assert ids.shape == (20,) and jac.shape == (4, 20)
    for k in range(4):
        step = np.zeros((4, 1))
        step[k] = STEP
        numeric = (device.current(*(v + step), 0.65, 0.15)[0] - device.current(*(v - step), 0.65, 0.15)[0]) / (2 * STEP)
        assert np.allclose(jac[k], numeric, rtol=1e-5, atol=1e-9 * np.abs(ids).max())


@pytest.mark.parametrize("polarity", [1, -1])
def test_zero_at_zero_vds_and_odd_in_vds(polarity):
    device = model(polarity)
    vd, vg, vs, vb = random_bias(40, seed=5)
    ids, _ = device.current(vd, vg, vd, vb, 1.0, 0.15)
    assert np.all(ids == 0.0)
    forward, _ = device.current(vd, vg, vs, vb, 1.0, 0.15)
    reverse, _ = device.current(vs, vg, vd, vb, 1.0, 0.15)
    assert np.array_equal(forward, -reverse)
    assert np.all(np.sign(forward) == np.sign(vd - vs))


def test_pfet_is_the_negated_nfet():
    nfet, pfet = model(1), model(-1)
    v = random_bias(30, seed=6)
    ids_n, jac_n = nfet.current(*v, 0.42, 0.15)
    ids_p, jac_p = pfet.current(*(-v), 0.42, 0.15)
    assert np.allclose(ids_p, -ids_n, rtol=1e-14, atol=0)
    assert np.allclose(jac_p, jac_n, rtol=1e-12, atol=1e-30)


@pytest.mark.parametrize("seed", range(6))
def test_current_rises_with_gate_and_body_for_random_weights(seed):
    rng = np.random.default_rng(seed)
    net = network.Network((5, 9, 7, 1), features.GROUPS, 0.0, 5.0)
    theta = rng.normal(0.0, 2.0, net.size)
    device = network.Model(net, theta, SCALING, 1, "d", "tt")
    vd, vs = rng.uniform(0.1, 2.3, 200), np.zeros(200)
    vb = rng.uniform(-2.3, 0.5, 200)
    vg = np.linspace(-2.3, 2.3, 200)
    ids, jac = device.current(vd, vg, vs, vb, 0.65, rng.uniform(0.15, 8.0, 200))
    assert np.all(jac[1] >= 0) and np.all(jac[3] >= 0)
    lengths = np.full(200, 0.5)
    sweep_gate = device.current(np.full(200, 1.0), vg, vs, np.zeros(200), 0.65, lengths)[0]
    sweep_body = device.current(np.full(200, 1.0), np.full(200, 1.0), vs, np.linspace(-2.3, 0.5, 200), 0.65, lengths)[0]
    assert np.all(np.diff(sweep_gate) >= 0) and np.all(np.diff(sweep_body) >= 0)


def test_scalar_and_array_geometry_broadcast():
    device = model()
    v = random_bias(5, seed=7)
    ids, _ = device.current(*v, 0.65, 0.15)
    ids_arrays, _ = device.current(*v, np.full(5, 0.65), np.full(5, 0.15))
    assert np.array_equal(ids, ids_arrays)
    single, jac = device.current(1.0, 1.0, 0.0, 0.0, 0.65, 0.15)
    assert single.shape == (1,) and jac.shape == (4, 1)


# FILE
def test_save_and_load_give_the_same_currents(tmp_path):
    device = model(-1)
    path = device.save(tmp_path / "m.npz")
    loaded = network.load_model(path)
    v = random_bias(10, seed=8)
    assert np.array_equal(loaded.current(*v, 1.0, 0.15)[0], device.current(*v, 1.0, 0.15)[0])
    assert (loaded.device, loaded.polarity, loaded.corner, loaded.deck_hash) == (
        "sky130_fd_pr__nfet_01v8", -1, "tt", "abc")
    assert loaded.seed == 1 and loaded.command == "basefetnet fit nfet_01v8" and loaded.figures == {"loss": 1.5}
    with np.load(path, allow_pickle=False) as data:
        assert "weights_0" in data.files and "input_scale" in data.files


def test_save_and_load_keep_the_trained_lengths_and_widths(tmp_path):
    loaded = network.load_model(model().save(tmp_path / "m.npz"))
    assert list(loaded.lengths) == [0.15, 0.3]
    assert list(loaded.widths) == [0.42, 0.65, 1.0]


def test_model_file_without_trained_widths_fails(tmp_path):
    arrays = model().arrays()
    del arrays["trained_widths"]
    np.savez(tmp_path / "untrained.npz", **arrays)
    with pytest.raises(network.ModelError, match="untrained.npz has no 'trained_widths'"):
        network.load_model(tmp_path / "untrained.npz")


def test_model_file_of_the_first_format_fails(tmp_path):
    arrays = model().arrays()
    arrays["format"] = np.array(1)
    np.savez(tmp_path / "old.npz", **arrays)
    with pytest.raises(network.ModelError, match="old.npz has format 1, expected 2"):
        network.load_model(tmp_path / "old.npz")


def test_trained_width_holds_within_a_picometre():
    device = model(widths=(0.42, 1.0))
    assert device.trained_width(0.42) and device.trained_width(1.0)
    assert device.trained_width(0.42 + 0.9e-6) and device.trained_width(0.42 - 0.9e-6)
    assert not device.trained_width(0.42 + 1.1e-6) and not device.trained_width(0.42 - 1.1e-6)
    assert not device.trained_width(0.43) and not device.trained_width(0.65)


def test_nonpositive_trained_width_fails():
    with pytest.raises(network.ModelError, match="trained lengths and widths"):
        model(widths=(0.42, 0.0))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(network.ModelError, match="nothing.npz not found"):
        network.load_model(tmp_path / "nothing.npz")


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"this is not a numpy archive")
    with pytest.raises(network.ModelError, match="garbled.npz cannot be read"):
        network.load_model(path)


def test_model_file_with_a_missing_array_fails(tmp_path):
    arrays = model().arrays()
    del arrays["biases_1"]
    np.savez(tmp_path / "short.npz", **arrays)
    with pytest.raises(network.ModelError, match="short.npz has no 'biases_1'"):
        network.load_model(tmp_path / "short.npz")


def test_model_file_with_a_wrong_shape_fails(tmp_path):
    arrays = model().arrays()
    arrays["weights_1"] = arrays["weights_1"][:, :-1]
    np.savez(tmp_path / "shape.npz", **arrays)
    with pytest.raises(network.ModelError, match="shape.npz: layer 1"):
        network.load_model(tmp_path / "shape.npz")


def test_model_file_with_pickled_data_fails(tmp_path):
    arrays = model().arrays()
    arrays["figures"] = np.array([{"loss": 1.0}], dtype=object)
    np.savez(tmp_path / "pickled.npz", **arrays)
    with pytest.raises(network.ModelError, match="pickled.npz"):
        network.load_model(tmp_path / "pickled.npz")


def test_current_may_rise_or_fall_with_length_for_random_weights():
    # The kit's nfet carries more subthreshold current at 0.30 um than at 0.15 um, which a
    # network forced to fall with L could not follow, while gate and body stay monotonic
    signs = set()
    for seed in range(6):
        rng = np.random.default_rng(seed)
        net = network.Network((5, 9, 7, 1), features.GROUPS, 0.0, 5.0)
        device = network.Model(net, rng.normal(0.0, 2.0, net.size), SCALING, 1, "d", "tt")
        vd, vg, vb = rng.uniform(0.1, 2.3, 200), rng.uniform(-2.3, 2.3, 200), rng.uniform(-2.3, 0.5, 200)
        short = device.current(vd, vg, 0.0, vb, 0.65, 0.15)[0]
        long = device.current(vd, vg, 0.0, vb, 0.65, 0.30)[0]
        signs |= set(np.sign(long - short).tolist())
    assert {-1.0, 1.0} <= signs
