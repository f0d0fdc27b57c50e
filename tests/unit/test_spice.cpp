// ----------------------------------------------------------------------------
// test_spice.cpp  netlist reader, deck rendering and ngspice runner
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <random>
#include <sstream>

#include <unistd.h>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "spice/deck.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ogive::spice;

const fs::path source_dir = OGIVE_SOURCE_DIR;
const fs::path case_netlist = source_dir / "tests/cases/netlist/cells.spice";

void write_text(const fs::path& path, const std::string& text) {
  std::ofstream file(path, std::ios::binary);
  file << text;
  ASSERT_TRUE(file.good()) << path;
}

std::string read_text(const fs::path& path) {
  std::ifstream file(path, std::ios::binary);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

// Every runner test works in its own folder under the system temp folder.
class RunnerTest : public ::testing::Test {
protected:
  void SetUp() override {
    std::random_device random;
    root_ = fs::temp_directory_path() /
            ("ogive_spice_" + std::to_string(::getpid()) + "_" + std::to_string(random()));
    ASSERT_TRUE(fs::create_directories(root_));

    // A model file stands in for a kit, as these decks load no models.
    write_text(root_ / "models.lib", "* no models\n");
    kit_.name = "divider";
    kit_.model_paths = {root_ / "models.lib"};
  }

  void TearDown() override { fs::remove_all(root_); }

  Runner runner(const std::string& worker = "worker0") {
    RunnerOptions options;
    options.run_folder = root_ / worker;
    options.cache_folder = root_ / "cache";
    return Runner(kit_, options);
  }

  std::size_t cache_entries() const {
    std::size_t count = 0;
    if (fs::exists(root_ / "cache"))
      for (const auto& item : fs::directory_iterator(root_ / "cache"))
        count += item.path().extension() == ".run";
    return count;
  }

  fs::path root_;
  ogive::Kit kit_;
};

// 1.8 V over 1 k and 2 k
Deck divider_deck(const std::string& control) {
  Deck deck;
  deck.text =
      "divider\n"
      "V1 in 0 DC 1.8\n"
      "R1 in mid 1k\n"
      "R2 mid 0 2k\n"
      ".control\n"
      "set num_threads=1\n"
      "op\n" +
      control +
      ".endc\n"
      ".end\n";
  return deck;
}

const std::string print_mid = "let vmid = v(mid)\nprint vmid\n";

}  // namespace

// ----------------------------------------------------------------------------
// netlist
// ----------------------------------------------------------------------------
TEST(Netlist, ReadsInverter) {
  Subcircuit cell = read_subcircuit(case_netlist, "case_inv_1");
  EXPECT_EQ(cell.name, "case_inv_1");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(cell.devices.size(), 2u);

  const Device& pull_down = cell.devices[0];
  EXPECT_EQ(pull_down.name, "X0");
  EXPECT_EQ(pull_down.nodes, (std::vector<std::string>{"VGND", "A", "Y", "VNB"}));
  EXPECT_EQ(pull_down.model, "nfet_case");
  EXPECT_DOUBLE_EQ(pull_down.width, 0.65);
  EXPECT_DOUBLE_EQ(pull_down.length, 0.15);

  const Device& pull_up = cell.devices[1];
  EXPECT_EQ(pull_up.parameters.at("w"), "1e+06u");
  EXPECT_DOUBLE_EQ(pull_up.width, 1.0);
  EXPECT_EQ(cell.lines.size(), 4u);
}

TEST(Netlist, ReadsNandWithContinuations) {
  Subcircuit cell = read_subcircuit(case_netlist, "CASE_NAND2_1");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
  ASSERT_EQ(cell.devices.size(), 3u);

  const Device& joined = cell.devices[1];
  EXPECT_EQ(joined.name, "XN1");
  EXPECT_EQ(joined.nodes, (std::vector<std::string>{"net1", "B", "VSS", "VSS"}));
  EXPECT_EQ(joined.parameters.at("m"), "1");
  EXPECT_DOUBLE_EQ(joined.width, 740e-9);
  EXPECT_DOUBLE_EQ(joined.length, 130e-9);

  EXPECT_DOUBLE_EQ(cell.devices[2].width, 740e-9);
  EXPECT_DOUBLE_EQ(cell.devices[0].width, 1.12e-6);
  EXPECT_EQ(cell.text().find('+'), std::string::npos);
  EXPECT_EQ(cell.lines.back(), ".ENDS");
}

TEST(Netlist, MissingCellFails) {
  EXPECT_THROW(read_subcircuit(case_netlist, "case_nor2_1"), ogive::Error);
  EXPECT_THROW(read_subcircuit(source_dir / "tests/cases/netlist/none.spice", "case_inv_1"),
               ogive::Error);
}

TEST(Netlist, UnreadableCardFails) {
  EXPECT_THROW(read_subcircuit(case_netlist, "case_broken"), ogive::Error);
}

TEST(Netlist, SpiceNumbers) {
  EXPECT_DOUBLE_EQ(parse_spice_number("650000u"), 0.65);
  EXPECT_DOUBLE_EQ(parse_spice_number("1e+06u"), 1.0);
  EXPECT_DOUBLE_EQ(parse_spice_number("740.00n"), 7.4e-7);
  EXPECT_DOUBLE_EQ(parse_spice_number("1.12u"), 1.12e-6);
  EXPECT_DOUBLE_EQ(parse_spice_number("10meg"), 1e7);
  EXPECT_DOUBLE_EQ(parse_spice_number("10MEG"), 1e7);
  EXPECT_DOUBLE_EQ(parse_spice_number("2p"), 2e-12);
  EXPECT_DOUBLE_EQ(parse_spice_number("5pF"), 5e-12);
  EXPECT_DOUBLE_EQ(parse_spice_number("1.8V"), 1.8);
  EXPECT_DOUBLE_EQ(parse_spice_number("-3k"), -3000);
  EXPECT_THROW(parse_spice_number("u"), ogive::Error);
  EXPECT_THROW(parse_spice_number("1.2.3"), ogive::Error);
  EXPECT_THROW(parse_spice_number(""), ogive::Error);
}

// ----------------------------------------------------------------------------
// deck templates
// ----------------------------------------------------------------------------
TEST(Render, FillsKeys) {
  EXPECT_EQ(render("V1 {{node}} 0 {{vdd}}\nR1 {{node}} 0 1k\n", {{"node", "a"}, {"vdd", "1.8"}}),
            "V1 a 0 1.8\nR1 a 0 1k\n");
  EXPECT_DOUBLE_EQ(std::stod(spice_number(1.25e-11)), 1.25e-11);
}

TEST(Render, MissingKeyFails) {
  EXPECT_THROW(render("V1 {{node}} 0 {{vdd}}\n", {{"node", "a"}}), ogive::Error);
}

TEST(Render, UnusedValueFails) {
  EXPECT_THROW(render("V1 {{node}} 0 1.8\n", {{"node", "a"}, {"vdd", "1.8"}}), ogive::Error);
}

TEST(Render, MissingTemplateFails) {
  EXPECT_THROW(load_template(source_dir / "decks", "nokit_deck"), ogive::Error);
}

// ----------------------------------------------------------------------------
// cache keys
// ----------------------------------------------------------------------------
TEST_F(RunnerTest, ChangedIncludeMissesCache) {
  Deck deck = divider_deck(print_mid);
  deck.includes = {root_ / "cell.sp"};
  write_text(root_ / "cell.sp", "R3 a b 1k\n");
  std::string first = cache_key(deck, "models", "ngspice-45");
  EXPECT_EQ(cache_key(deck, "models", "ngspice-45"), first);

  write_text(root_ / "cell.sp", "R3 a b 2k\n");
  EXPECT_NE(cache_key(deck, "models", "ngspice-45"), first);
}

TEST_F(RunnerTest, ChangedFingerprintMissesCache) {
  Deck deck = divider_deck(print_mid);
  EXPECT_NE(cache_key(deck, "models a", "ngspice-45"), cache_key(deck, "models b", "ngspice-45"));

  std::string before = model_fingerprint(kit_);
  write_text(root_ / "models.lib", "* other models\n");
  EXPECT_NE(model_fingerprint(kit_), before);
}

TEST_F(RunnerTest, MissingIncludeFails) {
  Deck deck = divider_deck(print_mid);
  deck.includes = {root_ / "absent.sp"};
  EXPECT_THROW(cache_key(deck, "models", "ngspice-45"), ogive::Error);
}

// ----------------------------------------------------------------------------
// ngspice runs
// ----------------------------------------------------------------------------
TEST_F(RunnerTest, DividerGivesHandValueThenHits) {
  Runner worker = runner();
  RunOutput fresh = worker.run(divider_deck(print_mid), {"vmid"});
  EXPECT_FALSE(fresh.from_cache);
  EXPECT_NEAR(fresh.measures.at("vmid"), 1.8 * 2.0 / 3.0, 1e-9);

  RunOutput cached = worker.run(divider_deck(print_mid), {"vmid"});
  EXPECT_TRUE(cached.from_cache);
  EXPECT_EQ(cached.measures.at("vmid"), fresh.measures.at("vmid"));
  EXPECT_EQ(cache_entries(), 1u);
}

TEST_F(RunnerTest, OutputFileIsRead) {
  Runner worker = runner();
  RunOutput output =
      worker.run(divider_deck(print_mid + "echo $&vmid > mid.txt\n"), {"vmid"}, {"mid.txt"});
  EXPECT_NEAR(std::stod(output.files.at("mid.txt")), 1.2, 1e-6);

  EXPECT_THROW(worker.run(divider_deck(print_mid + "echo 1\n"), {"vmid"}, {"absent.txt"}),
               RunFailure);
}

// ngspice reports an alter of a missing element and runs on with the old
// value, so the error line alone must fail the run.
TEST_F(RunnerTest, AlterOfMissingSourceFails) {
  Runner worker = runner();
  EXPECT_NO_THROW(worker.run(divider_deck("alter @v1[dc] = 0.9\nop\n" + print_mid), {"vmid"}));
  EXPECT_THROW(worker.run(divider_deck("alter @v9[dc] = 0.9\nop\n" + print_mid), {"vmid"}),
               RunFailure);
}

TEST_F(RunnerTest, NonZeroExitFails) {
  Deck deck;
  deck.text = "unknown model\nR1 in 0 1k\nQ1 a b c nokit_model\n.end\n";
  try {
    runner().run(deck, {});
    ADD_FAILURE() << "a rejected deck passed";
  } catch (const RunFailure& failure) {
    EXPECT_NE(std::string(failure.what()).find("unknown model"), std::string::npos);
    EXPECT_NE(std::string(failure.what()).find("exit status"), std::string::npos)
        << failure.what();
  }
  EXPECT_EQ(cache_entries(), 0u);
}

TEST_F(RunnerTest, FailedMeasureFails) {
  Deck deck = divider_deck(
      "tran 1p 100p\n"
      "meas tran tcross when v(mid)=5\n");
  try {
    runner().run(deck, {"tcross"});
    ADD_FAILURE() << "a failed measure passed";
  } catch (const RunFailure& failure) {
    EXPECT_NE(std::string(failure.what()).find("tcross failed"), std::string::npos)
        << failure.what();
  }
  EXPECT_EQ(cache_entries(), 0u);
}

TEST_F(RunnerTest, NanMeasureFails) {
  // 1e308*10 overflows to inf without an error line, and inf - inf is NaN.
  Deck deck = divider_deck(
      "let huge = 1e308*10\n"
      "let vnan = huge - huge\n"
      "print vnan\n");
  try {
    runner().run(deck, {"vnan"});
    ADD_FAILURE() << "a NaN measure passed";
  } catch (const RunFailure& failure) {
    EXPECT_NE(std::string(failure.what()).find("not finite"), std::string::npos)
        << failure.what();
  }
  EXPECT_EQ(cache_entries(), 0u);
}

TEST_F(RunnerTest, MissingMeasureFails) {
  EXPECT_THROW(runner().run(divider_deck(print_mid), {"vother"}), RunFailure);
}

TEST_F(RunnerTest, GarbledEntryIsDeletedAndRerun) {
  Runner worker = runner();
  Deck deck = divider_deck(print_mid);
  worker.run(deck, {"vmid"});
  fs::path entry = root_ / "cache" / (cache_key(deck, worker.fingerprint(), ngspice_version()) + ".run");
  ASSERT_TRUE(fs::exists(entry));

  std::string text = read_text(entry);
  write_text(entry, text.substr(0, text.size() / 2));
  RunOutput rerun = worker.run(deck, {"vmid"});
  EXPECT_FALSE(rerun.from_cache);
  EXPECT_NEAR(rerun.measures.at("vmid"), 1.2, 1e-9);
  EXPECT_EQ(read_text(entry), text);
  EXPECT_TRUE(worker.run(deck, {"vmid"}).from_cache);
}

TEST(ParseLog, Formats) {
  ParsedLog parsed = parse_log(
      "tpd                 =  5.675543e-11 targ=  1.982554e-10 trig=  1.415000e-10\n"
      "vmax                =  6.302750e-01 at=  1.000000e-09\n"
      "vmid = 1.200000e+00\n"
      "Total elapsed time (seconds) = 0.014\n"
      "Stack = 0 bytes.\n"
      "Warning: Dynamic gmin stepping failed\n"
      "Error: measure  tnever  when(WHEN) : out of interval\n"
      " .meas tran tnever when v(mid)=5 failed!\n");
  EXPECT_DOUBLE_EQ(parsed.measures.at("tpd"), 5.675543e-11);
  EXPECT_DOUBLE_EQ(parsed.measures.at("vmax"), 0.630275);
  EXPECT_DOUBLE_EQ(parsed.measures.at("vmid"), 1.2);
  EXPECT_EQ(parsed.measures.size(), 3u);
  EXPECT_EQ(parsed.failed, (std::vector<std::string>{"tnever"}));
  EXPECT_TRUE(parsed.errors.empty());

  EXPECT_EQ(parse_log("Error on line 3 or its substitute:\n").errors.size(), 1u);
}

// ----------------------------------------------------------------------------
// kit runs
// ----------------------------------------------------------------------------
// An inverter delay in each kit, with the cell written beside the deck.
class KitRunTest : public RunnerTest {
protected:
  double inverter_delay(const std::string& kit_name, const std::string& instance, double vdd) {
    EXPECT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set";
    kit_ = ogive::load_kit(source_dir / "kits" / kit_name / "kit.toml");
    Subcircuit cell = read_subcircuit(kit_.netlist, kit_.cell_prefix + "inv_1");
    write_text(root_ / "cell.sp", cell.text());

    std::string supply = spice_number(vdd);
    std::string half = spice_number(vdd / 2);
    Deck deck;
    deck.text = kit_name + " inverter delay\n";
    for (const std::string& line : kit_.model_lines)
      deck.text += line + "\n";
    deck.text += ".include \"" + (root_ / "cell.sp").string() + "\"\n" +
                 "Vdd vdd 0 " + supply + "\n" +
                 "Vin a 0 PULSE(0 " + supply + " 100p 20p 20p 1n 2n)\n" +
                 instance + "\n" +
                 "C1 y 0 5f\n"
                 ".control\n"
                 "set num_threads=1\n"
                 "tran 1p 1.5n\n"
                 "meas tran tpd trig v(a) val=" + half + " rise=1 targ v(y) val=" + half +
                 " fall=1\n"
                 ".endc\n"
                 ".end\n";
    deck.includes = {root_ / "cell.sp"};
    RunOutput output = runner().run(deck, {"tpd"});
    return output.measures.at("tpd");
  }
};

TEST_F(KitRunTest, Sky130Inverter) {
  double delay = inverter_delay("sky130hd", "X1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1", 1.8);
  EXPECT_GT(delay, 5e-12);
  EXPECT_LT(delay, 200e-12);
}

TEST_F(KitRunTest, Sg13g2Inverter) {
  double delay = inverter_delay("ihp-sg13g2", "X1 y a vdd 0 sg13g2_inv_1", 1.2);
  EXPECT_GT(delay, 5e-12);
  EXPECT_LT(delay, 200e-12);
}
