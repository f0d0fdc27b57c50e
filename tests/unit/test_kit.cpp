// ----------------------------------------------------------------------------
// test_kit.cpp  kit file loading and environment expansion
// ----------------------------------------------------------------------------
#include <cstdlib>
#include <fstream>
#include <random>
#include <regex>
#include <sstream>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/kit.hpp"

namespace {

namespace fs = std::filesystem;

const fs::path source_dir = OGIVE_SOURCE_DIR;

fs::path kit_file(const std::string& name) {
  return source_dir / "kits" / name / "kit.toml";
}

void require_pdk_root() {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set for the kit tests";
}

}  // namespace

// ----------------------------------------------------------------------------
// kit files
// ----------------------------------------------------------------------------
TEST(Kit, LoadsSky130hd) {
  require_pdk_root();
  ogive::Kit kit = ogive::load_kit(kit_file("sky130hd"));

  EXPECT_EQ(kit.name, "sky130hd");
  EXPECT_EQ(kit.library, "sky130_fd_sc_hd");
  ASSERT_FALSE(kit.cells.empty());
  EXPECT_EQ(kit.cells.front(), "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(kit.sample.size(), 6u);
  EXPECT_TRUE(kit.left_out.empty());
  EXPECT_TRUE(kit.spiceinit.empty());
  ASSERT_EQ(kit.model_lines.size(), 1u);
  EXPECT_EQ(kit.model_lines[0].find('$'), std::string::npos);
  EXPECT_NE(kit.model_lines[0].find(std::getenv("PDK_ROOT")), std::string::npos);
  EXPECT_TRUE(fs::is_regular_file(kit.netlist));
  EXPECT_DOUBLE_EQ(kit.stress_hours.at("age10y"), 87660);
  EXPECT_DOUBLE_EQ(kit.stress_hours.at("fresh"), 0);
  EXPECT_TRUE(ogive::is_supply(kit, "VPB"));
  EXPECT_TRUE(ogive::is_supply(kit, "VGND"));
  EXPECT_FALSE(ogive::is_supply(kit, "A"));
}

TEST(Kit, LoadsSg13g2) {
  require_pdk_root();
  ogive::Kit kit = ogive::load_kit(kit_file("ihp-sg13g2"));

  EXPECT_EQ(kit.library, "sg13g2_stdcell");
  EXPECT_EQ(kit.cells.back(), "sg13g2_dfrbp_1");
  EXPECT_EQ(kit.sample.back(), "sg13g2_ebufn_2");
  EXPECT_TRUE(fs::is_regular_file(kit.spiceinit));
  EXPECT_EQ(kit.environment.at("PDK"), "ihp-sg13g2");
  EXPECT_EQ(kit.model_paths.size(), 2u);
  EXPECT_DOUBLE_EQ(kit.stress_hours.at("age1y"), 8766);
  EXPECT_TRUE(ogive::is_supply(kit, "VSS"));
  EXPECT_FALSE(ogive::is_supply(kit, "VPWR"));
}

TEST(Kit, MissingLibertyFails) {
  require_pdk_root();
  std::ifstream original(kit_file("sky130hd"));
  std::stringstream text;
  text << original.rdbuf();
  std::string edited = std::regex_replace(text.str(), std::regex("tt_025C_1v80\\.lib"),
                                          "tt_025C_9v99.lib");
  ASSERT_NE(edited, text.str());

  fs::path folder = fs::temp_directory_path() /
                    ("ogive_kit_" + std::to_string(std::random_device{}()));
  fs::create_directories(folder);
  std::ofstream(folder / "kit.toml") << edited;

  try {
    ogive::load_kit(folder / "kit.toml");
    ADD_FAILURE() << "a missing liberty was accepted";
  } catch (const ogive::Error& error) {
    EXPECT_NE(std::string(error.what()).find("liberty"), std::string::npos) << error.what();
  }
  fs::remove_all(folder);
}

// left_out entries name a cell without the kit's prefix
TEST(Kit, LeftOutTakesTheCellPrefix) {
  require_pdk_root();
  std::ifstream original(kit_file("sky130hd"));
  std::stringstream text;
  text << original.rdbuf();
  std::string edited = std::regex_replace(text.str(), std::regex("left_out +=[^\n]*"),
                                          "left_out = [\"dfxtp_1:hold_rising:fall\"]");
  ASSERT_NE(edited, text.str());
  fs::path folder = fs::temp_directory_path() /
                    ("ogive_kit_" + std::to_string(std::random_device{}()));
  fs::create_directories(folder);
  std::ofstream(folder / "kit.toml") << edited;
  const auto kit = ogive::load_kit(folder / "kit.toml");
  ASSERT_EQ(kit.left_out.size(), 1u);
  EXPECT_EQ(kit.left_out.front(), "sky130_fd_sc_hd__dfxtp_1:hold_rising:fall");
  fs::remove_all(folder);
}

TEST(Kit, UnknownKitFails) {
  EXPECT_THROW(ogive::load_kit(kit_file("nokit")), ogive::Error);
}

// ----------------------------------------------------------------------------
// environment expansion
// ----------------------------------------------------------------------------
TEST(Expand, BothForms) {
  ::setenv("OGIVE_TEST_ROOT", "/opt/root", 1);
  EXPECT_EQ(ogive::expand_environment("$OGIVE_TEST_ROOT/lib"), "/opt/root/lib");
  EXPECT_EQ(ogive::expand_environment("${OGIVE_TEST_ROOT}x"), "/opt/rootx");
  EXPECT_EQ(ogive::expand_environment("cost $5"), "cost $5");
  ::unsetenv("OGIVE_TEST_ROOT");
}

TEST(Expand, UnsetVariableFails) {
  ::unsetenv("OGIVE_TEST_UNSET");
  EXPECT_THROW(ogive::expand_environment("$OGIVE_TEST_UNSET/lib"), ogive::Error);
  EXPECT_THROW(ogive::expand_environment("${OGIVE_TEST_UNSET}"), ogive::Error);
  EXPECT_THROW(ogive::expand_environment("${OGIVE_TEST_UNSET"), ogive::Error);
}
