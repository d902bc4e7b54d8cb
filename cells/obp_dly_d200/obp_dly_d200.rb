load File.expand_path("../obp_dly_1/obp_dly_1.rb", __dir__)
